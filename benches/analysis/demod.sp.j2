* bpsk_demod stand-in for the link bench: the project's cells, kit devices for the ramp core,
* an ideal I_c of {{ "%.6g"|format(i_c_na) }} nA and an ideal I_lim of {{ "%.6g"|format(i_lim_na) }} nA, ideal C_c and servo,
* {{ "an ideal C_x of %g fF on x"|format(c_x_ff) if c_x_ff > 0 else "no capacitor on x" }}.
* Rendered by osslinkcells.analysis.sim_link from benches/analysis/demod.sp.j2.
.subckt bpsk_demod vin data ph_tr vdd vss
* front end: C_c, servo from bpsk
cc vin sin {{ "%g"|format(c_c) }}
rs bpsk sin {{ "%g"|format(r_servo) }}
XQ sin bpsk vdd vss schmitt
XIB bpsk bpsk_b vdd vss inv
* I_c into x. An ideal source has no ceiling: x, and a ramp late in a
* stretched half, rise past where the source units would stop.
iic vdd x {{ "%.6g"|format(i_c_na * 1e-9) }}
{% if c_x_ff > 0 %}
* C_x: the source's drains on x
cx x vss {{ "%g"|format(c_x_ff) }}f
{% endif %}
* steering: out_1 charges while bpsk is high
{{ mos("XS1", "out_1", "bpsk_b", "x", "vdd", switch) }}
{{ mos("XS2", "out_2", "bpsk", "x", "vdd", switch) }}
* reset
{{ mos("XR1", "out_1", "bpsk_b", "vss", "vss", reset) }}
{{ mos("XR2", "out_2", "bpsk", "vss", "vss", reset) }}
* C1 and C2
{{ cap("XC1", "out_1", "vss", c_ramp) }}
{{ cap("XC2", "out_2", "vss", c_ramp) }}
* limiter bias: a diode of the limiter's size at I_lim
ilim vlim vss {{ "%.6g"|format(i_lim_na * 1e-9) }}
{{ mos("XLB", "vlim", "vlim", "vdd", "vdd", lim) }}
* comparators, ph_tr and data
XT1 out_1 j_1 vlim vdd vss clinv
XT2 out_2 j_2 vlim vdd vss clinv
XK1 j_1 k_1 vdd vss inv
XK2 j_2 k_2 vdd vss inv
XN k_1 k_2 ph_tr vdd vss nor2
XD bpsk_b ph_tr data vdd vss dff
.ends bpsk_demod
