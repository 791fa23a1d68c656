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

Rule: C_s is switched at a rate that phase flips do not change: one pulse
every half-cycle whatever the phase (a flip lands on a whole period), so

    f_sw = 2f,   t_M = K * T/2   on any data,

and K = 1.4 puts t_M at 0.70T (the pick then centres it in the window,
Sizing pick, rule 4). K stays a ratio of matched MIM units (C_par
included, design review, R5) times V_M/V over one supply. Where the pulses
come from: clk2f source, below.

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
- The decision: ph_tr idles high and falls t_M + t_d into a stretched half
  (t_M is the ramp's own time to the clinv's DC trip); the DFF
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

## clk2f source: merged events

The rule above needs one clk2f pulse every carrier half-cycle whatever the
data. We take it from events the block already has: a pulse at each bpsk edge
and at each fall of ph_tr. A normal half starts at a bpsk edge; a stretched
half (a flip) has no edge at its middle, but its ramp trips once and ph_tr
falls. So while T/2 < t_M < T, every period holds exactly two events on any
data, and the reference sees 2f.

- Outside that window the event rate follows the data. With t_M > T the
  stretched halves do not trip and a period holds 2 - p events (p flips a
  period): on data with p > 2 - 2 x (x the t_M / T the reference holds at two
  events a period; 0.8 at the picked 0.60) I_c settles low enough to keep
  t_M > T, the stuck state. With t_M < T/2 every half trips and a period
  holds 4 - 2p events: on data with p under the same bound I_c settles high
  enough to keep t_M < T/2, the runaway.
- So the reference starts from zero current and approaches its value from
  below (the runaway must never be entered), and the block needs a run of
  equal bits (or any data with p under that bound) at power-up to leave the stuck state:
  the alternating preamble alone holds it.
- The band detector (two comparators on sin at the Schmitt's trip points) was
  the other candidate. A flip's cusp passes its threshold by h - |e| for a few
  ns, and a comparator that resolves that within the budget would need more
  current than the budget holds at the worst corner (the hand analysis
  report, section clk2f source). The merged source needs no comparator.

## Reference: loop and start-up

I_s = 2 f C_s V_GS(M_1) / (1 - C_s / (2 (C_s + C_h))): C_s, one MIM unit of
the ramp's array, is emptied during each clk2f pulse and shared with C_h on g
between pulses; pfet mirror units on vbias feed M_1 (N_1), g (N_s), the
OTA's tail diode (N_t) and the ramps (N_c). The OTA integrates V_g - V_GS(M_1)
onto vbias, which holds C_P and the gates of every unit. M_1 is the clinv
nfet's size, so V_M follows V_GS(M_1), and C_tot / C_s is a ratio of units of
one MIM, so t_M / T holds over corners and carrier frequency.

- The loop's damping, its ripple and its power-up settling pull against each
  other: the OTA's gm over vbias's capacitance sets both the damping and the
  slew from the start-up's release to the settled current. The pick takes the
  least settling among the loops with zeta >= 0.5 and ripple <= 1 % at every
  corner and carrier frequency.
- The mirror units' gates load vbias: about 4.6 fF each at 12.7 nA for a
  0.42/4 pfet (ngspice operating point at tt 27 C), so the ~95 units outweigh
  a C_P of ten MIM units.
- The start-up: eight copies of M_1 on d1 pull su down against a pfet gated
  by d1 under a stack of long pfets gated by vss; while su is high, a small
  nfet pulls vbias down through a stack of long nfets gated by vdd. It lets go
  below the least I_1, the one at 11 MHz, so the loop approaches from below;
  the pull is weak so d1 keeps up with vbias. Its trip moves with vdd, so it
  lets go during a slow supply ramp.
- What is wrong with it (the hand analysis report, Second simulations, and
  signoff/pending): after a low release the OTA's tail current, a share of
  the loop's own current, must slew vbias's capacitance over a 3 to 8 times
  rise in current, and that takes several microseconds, not 2. The next
  design needs a release threshold that does not follow vdd and an OTA that
  slews fast far from lock and stays weak near it.

## Ramp core: the pedestal

At each steering flip the charge held on the I_c source's drain node moves
onto the capacitor just released from reset. After a stretched half that node
sits near the stretched peak plus the switch's drop, and the released
capacitor starts its normal half on a step, the pedestal.

- The 66 source units in one row of shared drains put about 38 fF on x: 10 fF
  of junction (the drawn geometry with the kit's junction values, within 5 %
  of ngspice for one device with the drawn ad and pd), 0.5 fF of overlap,
  1 fF of the switches, and 26 fF of the met1 drain bar along a 291 um row
  (an estimate until extraction). Folding the row does not shorten the bar:
  each row needs its own. The pedestal is 40 to 127 mV in the model, 60 to
  80 mV in a schematic run.
- A pfet cascode between the units' drains (y) and the switches (x), its
  gate on vcas = vdd - V_SG of a 0.42/4 diode fed by four units and sunk by
  a copy of the reference's OTA tail diode, leaves a few fF on x and holds
  y. The array's V_SD is then the difference of two pfet V_SGs, which
  tracks over corners; a diode to ground would stack two V_SGs that each
  swing 0.15 to 0.62 V. Alone it brings the pedestal to 19 to 25 mV in the
  schematic runs: at 1.0 V the stretched ramp reaches the cascode's knee at
  several corners, y rises with x, and at the flip it drains onto the
  released capacitor.
- So the released capacitor's reset also stays on t_ov after its switch
  closes (its gate through two 0.42/2 inverters from the steering signal):
  during t_ov I_c and the charge on x and y drain to ground and x settles at
  its floor, with time constants of a fraction of a ns (x) and 2 to 7 ns (y).
  With the cascode and t_ov of at least 4 ns the pedestal is under 12 mV at
  every corner in the model and in the schematic runs. The overlap alone
  would need about 9 ns at the fastest corner, 17 ns at the slowest.
- The cost: each ramp starts t_ov late, a fixed delay that the period does
  not scale (4.4 to 8.4 ns over corners in an ngspice run of the chain),
  taken off the window's high side at its greatest and off the low side at
  its least; and the reset comes on up to 4.2 ns late, which adds to the
  recovery. A delay whose current follows I_c would scale with the period;
  we have not tried it.
- At fs_0c and fs_100c the model puts the cascode's knee under V_M + 60 mV;
  the schematic run at fs_100c reaches 0.655 V where the model's knee is
  0.53 V (its cascode V_DSsat reads high). Open on the pending list.

## The hold

Without a carrier (vin held at 0) the Schmitt and its RC servo relax: sin
climbs from V_L to V_H through the servo and falls back, halves of 3 to 6 us
with a 10 MOhm servo on C_c. Each half is a hundred times t_M, so each would
trip a ramp, strobe ph_tr and toggle data.

- The hold ramp: n_h source units on vbias (I_c / N_c each) into MIM units of
  C1's size, emptied by every clk2f pulse and judged by a clinv at the ramps'
  threshold. It trips when clk2f is silent for longer than t_hold =
  C_hold V_M / I_h.
- With the merged clk2f source the longest quiet time while the block decodes
  is not a normal half: a stretched half has no bpsk edge, and its pulse comes
  from the ph_tr fall, t_M + t_d after the half began. So the hold ramp must
  be slower than the ramps, not equal to them: its peak in normal operation
  is (t_M + t_d) I_h / C_hold, and the pick holds it 60 mV under V_M.
- Slow is cheap: one unit into one MIM unit trips about 0.6 us after the
  last pulse, and the hold draws I_c / N_c, about 12 nA at tt 27 C.
- The hold needs memory. A pulse empties the hold ramp and would release C1
  and C2 at every edge of the relaxation; the next ramp would then trip t_M
  later. So a latch clocked by clk2f takes the hold's state at each pulse:
  C1 and C2 stay in reset and ph_tr high while the hold ramp or the latch is
  tripped, and the first short interval after the carrier returns clears it.
- The reference must not follow the relaxation while held. Its clk2f would be
  the relaxation's edges: it would lower I_c until t_hold passed the
  relaxation's half, release, and then settle where every half trips (the
  runaway state, 4 - 2p events a period with p = 0 here). So the hold also
  gates clk2f off the reference and parks the OTA's output, leaving vbias on
  C_P and the units' gates; I_c is then the carrier's when it returns. How
  the OTA is parked (a switch in its output, or its tail gated) is the
  reference cell's design, with the hold's benches.

## Sizing pick

`python3 -m osslinkcells.analysis.pick` (`make analysis`) picks I_c, C, the
limiter current, the mirror and the reference's loop, the Schmitt sizes and
the input bias from the hand analysis, and writes design/sizing.toml and the
hand analysis report. The rules, in order:

1. Scheme: (c). The report keeps the t_M spread of (a), (b) and (c) over the
   eleven corners and the resistor and capacitor crossings; (b) leaves the
   window at those crossings, and only (c) can hold the stretch range.
2. Input bias: the one of fixed, replica, rc_servo whose worst |delta| over
   the corners is least and draws no static current (the integrating servo
   needs an amplifier the library does not have; reported, not picked).
3. I_lim and the clinv pfet width: of the candidates with the recovery bound
   met at every corner, a least window margin of at least 3 ns over 14 to
   18 MHz and a positive one at 11 and 21 MHz, the one whose reference draws
   least. N_1 makes I_1 = I_lim at tt 27 C.
4. N_c / N_s centres t_M / T over the corners (half-way between the least
   and the greatest) on a target, with N_c >= 50, so one unit of N_c moves
   t_M by at most 2 %. The target is the middle of the window at 16 MHz:
   the scale of every corner's t_M that makes the least margin on the low
   side equal the least on the high side, never under 0.60 of the period
   for the ramp's own t_M (a margin kept against the clk2f source's runaway,
   which an overshoot of I_c at power-up could enter). Rule 3 judges each
   candidate with its t_M scaled so; the chosen one is then sized there. The
   plan's 0.70 centred a window with neither the clinv's delay on the low
   side nor the reset's overlap: on the link bench's in-run V_M a normal half
   flips nothing until its ramp passes the DC trip by the clinv's delay, and
   every ramp starts t_ov into its half (Ramp core: the pedestal), so the
   ramp's own t_M belongs lower.
5. The loop (N_t, C_h, C_P): Reference: loop and start-up, above.
6. The hold (n_h, C_hold): the fewest source units, then the fewest MIM
   units, whose ramp peaks at least 60 mV under V_M in normal operation,
   trips within 1 us of the carrier's loss and within half the shortest
   relaxation half, at every corner and 11 to 21 MHz (The hold, above).
