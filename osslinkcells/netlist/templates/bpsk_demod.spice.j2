* bpsk_demod: the non-coherent BPSK demodulator of the capacitor-timing kind.
* Rendered by osslinkcells.netlist.render from design/sizing.toml; its cells'
* subcircuits are rendered beside it (osslinkcells.build).
.subckt bpsk_demod vin data ph_tr vdd vss
* coupling capacitor, top plate on sin
XCC sin vin sky130_fd_pr__cap_mim_m3_1 W={{ cc_w }} L={{ cc_l }} mult={{ cc_units }} m={{ cc_units }}
* input bias from bpsk: the Schmitt inverts
{% for i in range(servo_segments) %}
XRS{{ i }} {{ "bpsk" if i == 0 else "rs%d" % i }} {{ "sin" if i == servo_segments - 1 else "rs%d" % (i + 1) }} vss sky130_fd_pr__res_xhigh_po W={{ servo_w }} L={{ servo_l }} mult=1
{% endfor %}
XQ sin bpsk vdd vss schmitt
XIB bpsk bpsk_b vdd vss inv
* I_c and the limiter bias
XB x vbias vdd vss bias
* steering and reset switches
{{ mos("XS1", "out_1", "bpsk_b", "x", "vdd", switch) }}
{{ mos("XS2", "out_2", "bpsk", "x", "vdd", switch) }}
{{ mos("XR1", "out_1", "bpsk_b", "vss", "vss", reset) }}
{{ mos("XR2", "out_2", "bpsk", "vss", "vss", reset) }}
XC out_1 out_2 vss cap_array
XT1 out_1 j_1 vbias vdd vss clinv
XT2 out_2 j_2 vbias vdd vss clinv
XK1 j_1 k_1 vdd vss inv
XK2 j_2 k_2 vdd vss inv
XN k_1 k_2 ph_tr vdd vss nor2
XD bpsk_b ph_tr data vdd vss dff
.ends bpsk_demod
