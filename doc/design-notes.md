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
corner ("Hand analysis", input bias and delta).

## Senses, bit mapping and latency

osslinkcells/protocol.py holds these once; the stimulus writer, the bit
counter and the link post script read them from there, and the behavioural
Verilog model will.

- The carrier: one bit per carrier period T; bit 1 is phase 0 (the period
  starts with its positive half), bit 0 is phase pi. A change of bit flips the
  phase at the period boundary, where the carrier crosses zero, so the last
  half of the old period and the first half of the new one have the same sign
  and merge into one stretched half of length T. It has the sign of the new
  bit's first half.
- The quantizer: the Schmitt inverts (bpsk is high while sin is low), so
  bpsk_b is in phase with sin. C1 (out_1) is charged while bpsk is high, C2
  (out_2) while bpsk is low.
- The decision: ph_tr idles high and falls t_M into a stretched half; the DFF
  samples bpsk_b on that falling edge, so data is the level of bpsk_b during
  the stretched half, which is the new bit. data changes only on bit changes.
- Latency: the new bit is captured t_M - T/2 + t_d into its period, before
  the middle of the next (t_M < (1 - delta) T - t_d), so data sampled at
  SAMPLE_AT of bit k's period is bit k (LATENCY_BITS = 0).
- Judged periods: the bit counter leaves the first PREAMBLE_PERIODS periods of
  a run unjudged, a fixed count and never a point chosen per run: the first
  half-cycle is set by the Schmitt's initial state (at review a ph_tr fall in
  period 0 at ss_0c, 13.19 MHz, was counted as an error). Data is judged from
  the first flip after them, since the DFF's state before it is not defined.
  The count is the stimulus's preamble today; it becomes the settled point of
  the reference's power-up bench when that bench exists.

## Ring check: what a ring must be

Every ring a generator declares (the declarations written beside the GDS) must
be in the GDS as one closed loop of tap, contacted all round, around what it
guards. The check never looks for loops: a broken ring is not one, and would
pass unseen. It tests each declaration against the top cell's shapes, with the
band the declared outer box less the inner box:

1. tap covers the whole band, and the tap there is one piece with one hole (a
   gap of one grid step anywhere opens it); no tap on the band at all is a
   missing ring;
2. the band lies under its implant: psdm for a p ring (and out of any nwell),
   nsdm and nwell for an n ring;
3. contacts (licon1 wholly on the band's tap) all round: on each of the four
   sides (the band's strip on that side, corner squares included) a contact of
   the side's own outside the corner squares, consecutive contact centres at
   most MAX_GAP apart, and the first and the last at most MAX_GAP / 2 from the
   side's ends (the corners of the band's centre line), so no stretch of the
   loop goes MAX_GAP without one;
4. what it guards lies in the hole: the declared guarded box inside the inner
   box, diffusion drawn in that box, and every diffusion piece touching it
   inside the hole.

MAX_GAP = 2.0 um. The worst point of a band between two contacts s apart
reaches metal through two halves of the band in parallel, R_s * s / (4 * w).
At the narrowest band we draw (w = 0.41 um) and s = 2.0 um that is 146 ohm on
n+ (R_s 120 ohm/sq), under one n+ contact's 182 ohm, and 240 ohm on p+
(197 ohm/sq), under one p+ contact's 600 ohm (the kit's typical values): no
point of the band sits further from metal than a contact's own resistance.
The check module asserts both inequalities from the rule values.

`python3 -m osslinkcells.checks.rings GDS RINGS.json [GDS RINGS.json ...]`
prints `ring check: PASS n rings in m layouts` and exits 0, or a line
`ring check: FAIL ...` per problem and exits 1 (2 for a wrong command line).

## Centroid check: how capm is classified

The units of every capacitor named, found in the GDS by their top-plate nets,
must have one centroid, to within 5 nm. The check flattens the GDS's one top
cell and traces connectivity from the metals up:

    capm - via3 over capm - met4 - via4 - met5     (a top plate and its wiring)
    met3 - via3 off capm  - met4                   (the bottom plate reaching up)

capm and met3 are not joined: the MIM's dielectric lies between them. A
capacitor's net is the net of its port label (a text on met3, met4 or met5, of
purpose label or pin, in the top cell, named as on the command line). Each
capm is then one of:

- a dummy, when its top plate is on its own bottom plate's net (shorted; LVS
  drops it), whatever label that net carries;
- a unit of the capacitor whose label is on its top plate;
- a capacitor not asked about, when its top plate's net carries another label
  or reaches met3 other than its own bottom plate (wired on, as a coupling
  capacitor is): left out, and counted in the summary;
- floating, when its top plate reaches nothing past its own plate stack and
  carries no label: the check fails. A unit that lost its stub, or a dummy
  that lost its tie, must not pass as a dummy.

The centroid of a capacitor is the area-weighted mean of its capm centres. The
check fails if any two capacitors' centroids are more than 5 nm apart, if a
capacitor has no units, if two named capacitors are one net, if a name has no
label, or if the GDS is missing, unreadable or has no single top cell.

`python3 -m osslinkcells.checks.centroid GDS NAME1 NAME2 [NAME ...]` prints
`centroid check: PASS ...` and exits 0, or a line `centroid check: FAIL ...`
per problem and exits 1 (2 for a wrong command line).

## Sizing pick

`python3 -m osslinkcells.analysis.pick` (`make analysis`) picks the bias
scheme, I_c, C, the limiter current, the Schmitt sizes and the input bias from
the hand analysis, and writes design/sizing.toml and the hand analysis report.
The rules, in order:

1. Scheme: the one of (a), (b), (c) whose t_M spread over the eleven corners
   is least, among those that can be built from this library's primitives now
   (a and b); (c) is reported, and stands as the only route to the stretch
   range (Bias scheme (c), above).
2. Input bias: the one of fixed, replica, rc_servo whose worst |delta| over
   the corners is least and draws no static current (the integrating servo
   needs an amplifier the library does not have; reported, not picked).
3. I_lim, the clinv pfet width and the resistor's res_xhigh_po share: the
   candidate with the greatest worst-corner window margin at 14 and 18 MHz,
   with the recovery bound met at every corner; k (= I_c / I) then centres
   t_M in the window (the worst-corner margins made equal).
4. k is built as a mirror of N_c output units over N_r reference units with
   N_c >= 50, so one step of N_c moves t_M by at most 2 %.
