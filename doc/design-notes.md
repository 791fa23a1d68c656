# Design notes

## Bias scheme (c): what C_s switches on

Scheme (c) of "osslinkcells: architecture", section 2, draws I_c from a MIM
capacitor C_s charged to V and dumped f_sw times a second:

    I_c = C_s * V * f_sw
    t_M = C_tot * V_M / I_c = (C_tot / C_s) * (V_M / V) / f_sw = K / f_sw

Switched from bpsk, the only digitized carrier in the block, f_sw follows the
data (second review of the plan, case 2):

- equal bits: no flips, bpsk has one cycle per carrier period T, f_sw = f,
  t_M = K*T;
- alternating bits: a flip every period merges the halves into runs of T,
  bpsk has one cycle per 2T, f_sw = f/2, t_M = 2K*T.

With delta = 0 the window needs t_M > T/2 on equal bits (every half-cycle is
normal), so K > 1/2, and t_M < T on alternating bits (every half-cycle is
stretched), so K < 1/2. No K meets both; delta, t_r and t_d only narrow it.
Sized on random data, which gives bpsk 0.75 cycles per T on average, for
t_M = 0.71T (44.5 ns at 16 MHz), a sustained 0101 payload (0.5 cycles per T)
sets t_M = 0.71T * 0.75/0.5 = 1.07T: no stretched half trips and data freezes.

Rule: C_s is switched at a rate that phase flips do not change. The rectified
carrier has one pulse every half-cycle whatever the phase, since a flip lands
on a whole period, so switched from it

    f_sw = 2f,   t_M = K * T/2   on any data,

and K = 1.42 puts t_M at 0.71T. K stays a ratio of matched MIM units (C_par
included, design review, R5) times V_M/V over one supply. The detector of the
rectified carrier must still give a pulse at a flip, where the carrier dips
between two half-cycles of the same sign; the hand analysis shows it.

Benches the rule needs (rows of the bias cell; pending until built): I_c
settled on all-equal data and on alternating data, each at 14, 16 and
18 MHz, with t_M from them inside the window at each frequency.

## Input bias: which net the servo takes

The Schmitt of the hand analysis (six transistors, osslinkcells/analysis/schmitt.py)
inverts: bpsk is high while sin is low, and bpsk_b is in phase with sin. A
low-pass of bpsk_b into sin would then be positive feedback: a bias above the
Schmitt's centre lengthens bpsk_b's high time, which raises the bias further.
So the plain low-pass servo ("osslinkcells: architecture", section 2, quantizer
and its input bias, which names bpsk_b) takes bpsk. A resistor low-pass has a
loop gain of about vdd/(pi A) (about 0.8 at 400 mV), so it roughly halves the
centre's offset rather than removing it; the hand analysis gives its delta per
corner (docs/analysis.md, input bias and delta).
