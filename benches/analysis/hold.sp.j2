hold bench: the hold's trip after the carrier's loss, {{ corner }} ({{ process }}, {{ temp }} C), {{ "%g"|format(f_mhz) }} MHz
* Rendered by osslinkcells.analysis.sim_hold from benches/analysis/hold.sp.j2.
.lib {{ kit }}/libs.tech/combined/sky130.lib.spice {{ process }}
.temp {{ temp }}
{{ cells }}
vdd vdd 0 {{ vdd }}
* vbias: a replica unit fed by I_c / N_c; vbias held as the reference's C_P holds it
ibias vbias 0 {{ "%.6g"|format(i_unit) }}
{{ device("XB", "vbias", "vbias", "vdd", "vdd", unit, 1, unit_drain, unit_source) }}
cbias vbias vdd {{ "%g"|format(c_vbias) }}
* the hold ramp: n_h units into C_hold
{{ device("XH", "hold", "vbias", "vdd", "vdd", unit, n_h, unit_drain, unit_source) }}
XC hold 0 {{ mim }} W={{ "%g"|format(c_unit_w) }} L={{ "%g"|format(c_unit_l) }} mult={{ c_units }} m={{ c_units }}
* wiring on hold (estimate)
cw hold 0 {{ "%.6g"|format(c_wire) }}
* reset during each clk2f pulse
{{ device("XR", "hold", "clk2f", "0", "0", reset, reset.fingers, reset_drain, reset_source) }}
* vlim: a diode of the limiter's size at I_lim
ilim vlim 0 {{ "%.6g"|format(i_lim) }}
{{ mos("XL", "vlim", "vlim", "vdd", "vdd", lim) }}
* the hold's clinv and its inv load
XT hold j_h vlim vdd 0 clinv
XK j_h k_h vdd 0 inv
* a copy on vdc for the DC trip, at 0 V through the transient
vdc in_dc 0 0
XT2 in_dc j_dc vlim vdd 0 clinv
XK2 j_dc k_dc vdd 0 inv
* clk2f: {{ pulses|length }} pulses of {{ "%g"|format(width * 1e9) }} ns, the first high from the start; then none
vclk clk2f 0 pwl({% for t, v in clk2f %}
+ {{ "%.9g"|format(t) }} {{ v }}{% endfor %} )

.control
set num_threads=1
* step count limit: a stopped run ends short of tstop
stop after {{ max_steps }}
tran {{ "%g"|format(t_step) }} {{ "%.9g"|format(t_stop) }} 0 {{ "%g"|format(t_max) }}
let t_end_ns = time[length(time) - 1] * 1e9
print t_end_ns
{% for start, end in intervals %}* peak of interval {{ loop.index0 }} between pulses
meas tran m_peak_{{ loop.index0 }} max v(hold) from={{ "%.9g"|format(start) }} to={{ "%.9g"|format(end) }}
let peak_{{ loop.index0 }} = m_peak_{{ loop.index0 }}
print peak_{{ loop.index0 }}
{% endfor %}* j_h before the loss
meas tran m_j_min min v(j_h) from=0 to={{ "%.9g"|format(last_end) }}
let j_min_v = m_j_min
print j_min_v
* the long gap's start, its reset's fall done
meas tran m_gap_start find v(hold) at={{ "%.9g"|format(gap_start) }}
let gap_start_v = m_gap_start
print gap_start_v
* trip after the last pulse
meas tran m_hold_start find v(hold) at={{ "%.9g"|format(last_end + edge) }}
meas tran m_trip_at when v(j_h)={{ "%g"|format(vdd / 2) }} fall=1 from={{ "%.9g"|format(last_end) }}
meas tran m_v_m_run find v(hold) when v(j_h)={{ "%g"|format(vdd / 2) }} fall=1 from={{ "%.9g"|format(last_end) }}
let hold_start_v = m_hold_start
let t_trip_ns = (m_trip_at - {{ "%.9g"|format(last_end) }}) * 1e9
let v_m_run_v = m_v_m_run
print hold_start_v
print t_trip_ns
print v_m_run_v
* the clinv's DC trip
dc vdc 0 {{ vdd }} 1m
meas dc m_v_m_dc when v(j_dc)={{ "%g"|format(vdd / 2) }} fall=1
let v_m_dc_v = m_v_m_dc
print v_m_dc_v
.endc
.end
