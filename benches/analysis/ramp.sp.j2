ramp core bench: the pedestal after a stretched half, {{ variant }}, {{ corner }} ({{ process }}, {{ temp }} C), {{ "%g"|format(f_mhz) }} MHz
* Rendered by osslinkcells.analysis.sim_ramp from benches/analysis/ramp.sp.j2.
.lib {{ kit }}/libs.tech/combined/sky130.lib.spice {{ process }}
.temp {{ temp }}
vdd vdd 0 {{ vdd }}
* vbias: a replica unit fed by I_c / N_c; vbias held as the reference's C_P holds it
ibias vbias 0 {{ "%.6g"|format(i_unit) }}
{{ device("XB", "vbias", "vbias", "vdd", "vdd", unit, 1, unit_drain, unit_source) }}
cbias vbias vdd {{ "%g"|format(c_hold) }}
* I_c: N_c units, their drains as drawn in one row
{{ device("XA", array_drain, "vbias", "vdd", "vdd", unit, n_c, unit_drain, unit_source) }}
* the row's drain bar (estimate)
cwire {{ array_drain }} 0 {{ "%.6g"|format(c_wire) }}
{% if cascode %}
* cascode from y to x, its gate on vcas: a diode fed by I_b
{{ device("XC", "x", "vcas", "y", "vdd", cascode, cascode.fingers, cascode_drain, cascode_source) }}
ib vcas 0 {{ "%.6g"|format(i_b) }}
{{ device("XD", "vcas", "vcas", "vdd", "vdd", diode, diode.fingers, diode_drain, diode_source) }}
cvcas vcas vdd {{ "%g"|format(c_hold) }}
* x between the cascode and the switches (estimate)
cshort x 0 {{ "%.6g"|format(c_short) }}
{% endif %}
* steering and reset: out_1 ramps while bpsk is high
{{ device("XS1", "out_1", "bpsk_b", "x", "vdd", switch, 1, switch_drain, switch_source) }}
{{ device("XS2", "out_2", "bpsk", "x", "vdd", switch, 1, switch_drain, switch_source) }}
{% if t_ov > 0 %}* resets on copies of bpsk_b and bpsk delayed by t_ov = {{ "%g"|format(t_ov * 1e9) }} ns: the released capacitor stays in reset
{{ device("XR1", "out_1", "rst_1", "0", "0", reset, 1, reset_drain, reset_source) }}
{{ device("XR2", "out_2", "rst_2", "0", "0", reset, 1, reset_drain, reset_source) }}
{% else %}{{ device("XR1", "out_1", "bpsk_b", "0", "0", reset, 1, reset_drain, reset_source) }}
{{ device("XR2", "out_2", "bpsk", "0", "0", reset, 1, reset_drain, reset_source) }}
{% endif %}
* C1, C2: MIM units; the rest of C_par (clinv gates, wiring) ideal
XC1 out_1 0 {{ mim }} W={{ "%g"|format(c_unit_w) }} L={{ "%g"|format(c_unit_l) }} mult={{ c_units }} m={{ c_units }}
XC2 out_2 0 {{ mim }} W={{ "%g"|format(c_unit_w) }} L={{ "%g"|format(c_unit_l) }} mult={{ c_units }} m={{ c_units }}
cp1 out_1 0 {{ "%.6g"|format(c_par) }}
cp2 out_2 0 {{ "%.6g"|format(c_par) }}
* {{ halves|length }} halves of {{ "%.6g"|format(t_half * 1e9) }} ns; a stretched half is two of one level
vb bpsk 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t) }} {{ v }}{% endfor %} )
vbb bpsk_b 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t) }} {{ vdd - v }}{% endfor %} )
{% if t_ov > 0 %}vr1 rst_1 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t + t_ov) }} {{ vdd - v }}{% endfor %} )
vr2 rst_2 0 pwl({% for t, v in bpsk %}
+ {{ "%.6g"|format(t + t_ov) }} {{ v }}{% endfor %} )
{% endif %}
.control
set num_threads=1
* step count limit: a stopped run ends short of tstop
stop after {{ max_steps }}
tran {{ "%g"|format(t_step) }} {{ "%.6g"|format(t_stop) }} 0 {{ "%g"|format(t_max) }}
let t_end_ns = time[length(time) - 1] * 1e9
print t_end_ns
{% for h in halves %}* half {{ loop.index0 }}: {{ h.kind }}, {{ h.ramp }} ramps
meas tran m_peak_{{ loop.index0 }} max v({{ h.ramp }}) from={{ "%.6g"|format(h.peak_from) }} to={{ "%.6g"|format(h.peak_to) }}
meas tran m_x_{{ loop.index0 }} find v(x) at={{ "%.6g"|format(h.end) }}
meas tran m_y_{{ loop.index0 }} find v({{ array_drain }}) at={{ "%.6g"|format(h.end) }}
let peak_{{ loop.index0 }} = m_peak_{{ loop.index0 }}
let x_{{ loop.index0 }} = m_x_{{ loop.index0 }}
let y_{{ loop.index0 }} = m_y_{{ loop.index0 }}
print peak_{{ loop.index0 }}
print x_{{ loop.index0 }}
print y_{{ loop.index0 }}
{% if t_ov > 0 %}meas tran m_xr_{{ loop.index0 }} find v(x) at={{ "%.6g"|format(h.end + t_ov) }}
meas tran m_yr_{{ loop.index0 }} find v({{ array_drain }}) at={{ "%.6g"|format(h.end + t_ov) }}
let xr_{{ loop.index0 }} = m_xr_{{ loop.index0 }}
let yr_{{ loop.index0 }} = m_yr_{{ loop.index0 }}
print xr_{{ loop.index0 }}
print yr_{{ loop.index0 }}
{% endif %}{% endfor %}.endc
.end
