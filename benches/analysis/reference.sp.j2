reference bench: I_c, ripple, supply current and power-up, {{ corner }} ({{ process }}, {{ temp }} C), {{ "%g"|format(f_mhz) }} MHz{% if f_after_mhz %} to {{ "%g"|format(f_after_mhz) }} MHz{% endif %}
* Rendered by osslinkcells.analysis.sim_reference from benches/analysis/reference.sp.j2.
.lib {{ kit }}/libs.tech/combined/sky130.lib.spice {{ process }}
.temp {{ temp }}
{{ reference }}
* supply ramp from 0, every node at 0
vdd vdd 0 pwl(0 0 {{ "%g"|format(ramp) }} {{ vdd }})
* clk2f: 3 ns pulses at 2f, high level on vdd
vph ph 0 pulse(0 1 {{ "%g"|format(delay) }} {{ "%g"|format(edge) }} {{ "%g"|format(edge) }} {{ "%g"|format(width) }} {{ "%.9g"|format(half) }})
{% if f_after_mhz %}
* carrier step at t_step: the second pulse train takes over
vph2 ph2 0 pulse(0 1 {{ "%.9g"|format(t_step) }} {{ "%g"|format(edge) }} {{ "%g"|format(edge) }} {{ "%g"|format(width) }} {{ "%.9g"|format(half_after) }})
bclk clk2f 0 v = v(vdd) * (time < {{ "%.9g"|format(t_step) }} ? v(ph) : v(ph2))
{% else %}
bclk clk2f 0 v = v(vdd) * v(ph)
{% endif %}
* reference's own supply current through vref
vref vdd vdd_ref 0
xref clk2f vbias vlim vdd_ref 0 reference
* I_c: n_c units into c, held at 0.5 V
{{ mos("XUC", "c", "vbias", "vdd", "vdd", units_c) }}
vic c 0 0.5
* I_1 as vbias sets it: one unit into 0 V, times n_1
{{ mos("XUR", "r", "vbias", "vdd", "vdd", unit) }}
vir r 0 0
.save v(vdd) v(vbias) v(xref.g) v(xref.d1) v(xref.su) i(vic) i(vref) i(vir) @m.xuc.msky130_fd_pr__pfet_01v8_lvt[id] {{ su_currents|join(" ") }}

.control
set num_threads=1
* step count limit: a stopped run ends short of tstop
stop after {{ max_steps }}
tran {{ "%g"|format(step) }} {{ "%.9g"|format(stop) }} 0 {{ "%g"|format(step) }} uic
let t_end_us = time[length(time) - 1] * 1e6
* settled: 16 periods at the end
meas tran ic_avg avg i(vic) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran ic_max max i(vic) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran ic_min min i(vic) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran ic_early avg i(vic) from={{ "%.9g"|format(window - drift) }} to={{ "%.9g"|format(stop - drift) }}
meas tran iref_avg avg i(vref) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran g_avg avg v(xref.g) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran d1_avg avg v(xref.d1) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran vbias_avg avg v(vbias) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
* ripple: the units' own drain current; vic's also carries their gate-drain
* capacitance's displacement current at each clk2f edge, which charges no ramp
let ich = abs(@m.xuc.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ich_avg avg ich from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran ich_max max ich from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
meas tran ich_min min ich from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
let i_c_na = ic_avg * 1e9
let ripple_pct = (ich_max - ich_min) / ich_avg * 100
let ripple_pin_pct = (ic_max - ic_min) / ic_avg * 100
let i_c_drift_pct = (ic_avg / ic_early - 1) * 100
let i_ref_ua = iref_avg * 1e6
let v_g = g_avg
let v_d1 = d1_avg
let v_vbias = vbias_avg
* start-up static current: sense stack, buffer pull-ups, start-up stack
let isu = {{ su_sum }}
meas tran isu_avg avg isu from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
let i_su_na = isu_avg * 1e9
* release: the last time su falls through vdd/2
let sux = v(xref.su) - v(vdd) / 2
meas tran t_rel when sux=0 fall=last
meas tran ir_rel find i(vir) at=t_rel
meas tran ir_avg avg i(vir) from={{ "%.9g"|format(window) }} to={{ "%.9g"|format(stop) }}
* start-up off: su below vdd/10 after its last release
let suo = v(xref.su) - v(vdd) / 10
meas tran t_off when suo=0 fall=last
meas tran ir_off find i(vir) at=t_off
let t_release_us = t_rel * 1e6
let i1_release_na = ir_rel * {{ n_1 }} * 1e9
let release_pct = ir_rel / ir_avg * 100
let off_pct = ir_off / ir_avg * 100
* from {{ "%g"|format(t_from * 1e6) }} us ({{ "the step" if f_after_mhz else "vdd at 0.95 V" }})
meas tran ic_peak max i(vic) from={{ "%.9g"|format(t_from) }} to={{ "%.9g"|format(stop) }}
let overshoot_pct = (ic_peak / ic_avg - 1) * 100
* last time outside 5 % of the final I_c
let outside = (abs(i(vic) / ic_avg - 1) gt 0.05) * time
let t_out = vecmax(outside)
let t_settle_us = (t_out - {{ "%.9g"|format(t_from) }}) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end
* one line each: a figure that failed stays missing alone
print t_end_us
print i_c_na
print ripple_pct
print ripple_pin_pct
print i_c_drift_pct
print i_ref_ua
print v_g
print v_d1
print v_vbias
print overshoot_pct
print t_settle_us
print i_su_na
print t_release_us
print i1_release_na
print release_pct
print off_pct
.endc
.end
