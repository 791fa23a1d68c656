tracking hold: I_c and d1 against vbias, {{ corner }} {{ temp }} C
.lib {{ kit_root }}/libs.tech/combined/sky130.lib.spice {{ corner }}
.temp {{ temp }}
vdd vdd 0 {{ vdd }}
vb vbias 0 {{ vdd }}
* n_c units into vdd/2
{{ mos("XICC", "xc", "vbias", "vdd", "vdd", units_c) }}
vic xc 0 {{ vdd / 2 }}
* n_1 units into M_1
{{ mos("XU1", "d1", "vbias", "vdd", "vdd", units_1) }}
{{ mos("XM1", "d1", "d1", "0", "0", m1) }}
.control
set num_threads=1
dc vb {{ vdd / 2 }} {{ vdd }} 1m
set wr_singlescale
set wr_vecnames
wrdata {{ record }} i(vic) v(d1)
.endc
.end
