* reference: switched-capacitor V_GS-referenced bias, clocked by clk2f. Rendered by osslinkcells.netlist.reference from design/sizing.toml.
.subckt reference clk2f vbias vlim vdd vss
* mirror units: n_1 into d1, n_s into g, n_t into the tail's diode
{{ mos("XU1", "d1", "vbias", "vdd", "vdd", units_1) }}
{{ mos("XUS", "g", "vbias", "vdd", "vdd", units_s) }}
{{ mos("XUT", "td", "vbias", "vdd", "vdd", units_t) }}
* M_1
{{ mos("XM1", "d1", "d1", "vss", "vss", m1) }}
* C_h on g
{{ cap("XCH", "g", "vss", c_h_units) }}
* C_s, reset during clk2f, on g between pulses
{{ cap("XCS", "s", "vss", c_s_units) }}
{{ mos("XRS", "s", "clk2f", "vss", "vss", reset) }}
{{ mos("XPN", "s", "clk2f_b", "g", "vss", pass_n) }}
{{ mos("XPP", "s", "clk2f", "g", "vdd", pass_p) }}
* clock inverter
{{ mos("XKN", "clk2f_b", "clk2f", "vss", "vss", clk_n) }}
{{ mos("XKP", "clk2f_b", "clk2f", "vdd", "vdd", clk_p) }}
* OTA: g above d1 raises vbias
{{ mos("XTD", "td", "td", "vss", "vss", tail_diode) }}
{{ mos("XT", "tail", "td", "vss", "vss", tail) }}
{{ mos("XPG", "ld", "g", "tail", "vss", pair) }}
{{ mos("XPD", "vbias", "d1", "tail", "vss", pair) }}
{{ mos("XLD", "ld", "ld", "vdd", "vdd", load) }}
{{ mos("XLO", "vbias", "ld", "vdd", "vdd", load) }}
* C_P: vbias follows vdd at power-up
{{ cap("XCP", "vbias", "vdd", c_p_units) }}
* start-up sense: copy of M_1 against a weak pfet on d1 under a long pfet stack
{{ mos("XSN", "su", "d1", "vss", "vss", sense_n) }}
{{ mos("XSP", "su", "d1", "sc%d"|format(sense_stack), "vdd", sense_p) }}
{% for k in range(sense_stack) -%}
{{ mos("XSC%d"|format(k), "sc%d"|format(k + 1), "vss", "vdd" if loop.first else "sc%d"|format(k), "vdd", sense_limit) }}
{% endfor -%}
* start-up: pulls vbias down while su is high
* A long stack keeps the pull small, so d1 keeps up with vbias and su lets go near its trip.
{{ mos("XSU", "vbias", "su", "sx0", "vss", startup) }}
{% for k in range(startup_stack) -%}
{{ mos("XSL%d"|format(k), "sx%d"|format(k), "vdd", "vss" if loop.last else "sx%d"|format(k + 1), "vss",
       startup_limit) }}
{% endfor -%}
* limiter bias: I_lim = I_1 into the limiter's diode
{{ mos("XLC", "vlim", "d1", "vss", "vss", lim_copy) }}
{{ mos("XLM", "vlim", "vlim", "vdd", "vdd", lim_diode) }}
.ends reference
