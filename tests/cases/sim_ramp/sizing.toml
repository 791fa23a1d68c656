# A sizing case for tests/test_sim_ramp.py: design/sizing.toml of eeab4ed with a [ramp_core] table added (t_ov_ns as in the reset overlap's run)
# Sizes in um: w is the width of one finger, l the gate length. Why each was
# picked: the hand analysis report, and the rules in the design notes, section Sizing pick.

[inv]
n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }

[clinv]
# n judges the ramp against V_M; p is the inverter's pull-up; lim limits it,
# its gate vlim from the reference at the limiter current i_lim_na (tt 27 C, 16 MHz).
n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }
lim = { model = "pfet_01v8_lvt", w = 0.42, l = 1, fingers = 1 }
i_lim_na = 150

[schmitt]
# inverting six-transistor Schmitt: sin in, bpsk out; inputs W*L >= 1 um2 for matching
n1 = { model = "nfet_01v8_lvt", w = 1, l = 1, fingers = 1 }
n2 = { model = "nfet_01v8_lvt", w = 1, l = 1, fingers = 1 }
n3 = { model = "nfet_01v8_lvt", w = 0.42, l = 0.5, fingers = 1 }
p1 = { model = "pfet_01v8_lvt", w = 2, l = 1, fingers = 1 }
p2 = { model = "pfet_01v8_lvt", w = 2, l = 1, fingers = 1 }
p3 = { model = "pfet_01v8_lvt", w = 0.42, l = 0.5, fingers = 1 }

[nor2]
n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }

[dff]
# falling-edge master-slave: clock inverter, two latches of gates, inverters and feedback
n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }

[block]
bias_scheme = "c"          # I_c from the switched-capacitor reference clocked by clk2f
input_bias = "rc_servo"
source_unit = { model = "pfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
switch = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
reset = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
c_units = 5                      # MIM units in each of C1 and C2
c_unit_w = 2
c_unit_l = 2
c_par_ff = 6.12            # estimate until extraction
c_c_pf = 1                     # coupling capacitor, top plate on sin

[reference]
# I_s = 2 f C_s V_GS(M_1) into g; I_c = n_c / n_s I_s from the ramp core's source units on vbias;
# I_lim = I_1 through lim_copy into lim_diode (vlim). clk2f: bpsk's edges merged with ph_tr's falls.
clk2f_source = "merged"
unit = { model = "pfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
m1 = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
lim_copy = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
lim_diode = { model = "pfet_01v8_lvt", w = 0.42, l = 1, fingers = 1 }
pair = { model = "nfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
load = { model = "pfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
tail = { model = "nfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
tail_diode = { model = "nfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
pass_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
pass_p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
reset = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
clk_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
clk_p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
sense_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 8 }
sense_p = { model = "pfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
sense_limit = { model = "pfet_01v8_lvt", w = 0.42, l = 8, fingers = 1 }
startup = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
startup_limit = { model = "nfet_01v8_lvt", w = 0.42, l = 8, fingers = 1 }
sense_stack = 4
startup_stack = 3
n_1 = 17                        # units into M_1
n_s = 20                        # units into g
n_c = 66                        # units of I_c
n_t = 4                         # units into the OTA's tail diode
c_s_units = 1
c_h_units = 2
c_p_units = 10                 # C_P from vbias to vdd
c_unit_w = 2
c_unit_l = 2

[clk2f]
# merged events: a pulse at each bpsk edge and each ph_tr fall, its width the
# delay of `stages` long inverters (odd); edge inverts the inputs and the chains' ends
edge_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
edge_p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
delay_n = { model = "nfet_01v8_lvt", w = 0.42, l = 1.1, fingers = 1 }
delay_p = { model = "pfet_01v8_lvt", w = 0.42, l = 1.1, fingers = 1 }
gate_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
gate_p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }
out_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
out_p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }
stages = 3

[ramp_core]
# cascode from the unit array's drains (y) to x, its gate on vcas from a diode fed by cascode_units units
cascode = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 4 }
cascode_diode = { model = "pfet_01v8_lvt", w = 0.42, l = 4, fingers = 1 }
cascode_units = 4
t_ov_ns = 4                  # the released capacitor's reset stays on this long after its switch closes
