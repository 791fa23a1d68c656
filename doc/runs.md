# Runs

Wall time and size of each sign-off run, with the commit and command that
made it. Machine: the
`chip` kind, 8 cores. Figures are on the extracted netlists (Magic, "c"
parasitics).

## CI on a clean clone

Command: `git clone /work/main ci-main && cd ci-main && HOME=$(mktemp -d) bash .ci/run`.

| commit | .ci/run whole | pytest | signoff/cells.toml | signoff/bpsk_demod.toml |
|---|---|---|---|---|
| b3737a8 | 29 s | 71 passed | 5 s, SIGNOFF PASS | 1 s, SIGNOFF OPEN |
| 227ecdb | 59 s | 276 passed in 30.7 s | 4 s, SIGNOFF PASS | 1 s, SIGNOFF OPEN |
| 9e880dd | 87 s | 415 passed in 40.1 s | 4 s, SIGNOFF PASS | 1 s, SIGNOFF OPEN |
| 5dee154 | 266 s | 536 passed in 40.1 s | 4 s, SIGNOFF PASS | 1 s, SIGNOFF OPEN |
| 85ecbe2 | 334 s | 601 passed in 40.0 s | 67 s, SIGNOFF PASS (5 cells) | 0 s, SIGNOFF OPEN |
| 85244f4 | 450 s | 669 passed in 47.1 s | 62 s, SIGNOFF PASS (5 cells) | 0 s, SIGNOFF OPEN |
| b285558 | 703 s | 685 passed in 104.3 s | 114 s, SIGNOFF PASS (5 cells) | 1 s, SIGNOFF OPEN |
| 55eba72 | 845 s | 865 passed in 131.5 s | 129 s, SIGNOFF PASS (5 cells) | 1 s, SIGNOFF OPEN |
| ec0d729 | 729 s | 865 passed in 121.9 s | 110 s, SIGNOFF PASS (5 cells) | 0 s, SIGNOFF OPEN |
| 0a5935d | 685 s | 867 passed in 87.5 s | 101 s, SIGNOFF PASS (5 cells) | 1 s, SIGNOFF OPEN |
| 36f7def | 948 s | 1189 passed in 250.9 s | 137 s, SIGNOFF PASS (5 cells) | 1 s, SIGNOFF OPEN |

At 36f7def signoff/primitives.toml took 492 s (SIGNOFF PASS). The pick of the
hand analysis part 2 moved I_lim to 300 nA, so the clinv bench now runs there.
The test suite's time grew by the second simulations' own tests, several of
which run ngspice.

At 55eba72 signoff/primitives.toml took 500 s (SIGNOFF PASS). The clinv bench
now runs at I_lim = 150 nA, the scheme (c) pick: V_M 0.365 (sf_100c) to
0.565 V and recovery 10.7 to 14.6 ns (fs_100c), against 0.18 to 0.89 V and
55 ns.

At b285558 signoff/primitives.toml took 428 s in CI (SIGNOFF PASS, both
faults caught). The machine ran slower that day, not the change: in a clone at
4be5e1d, before it, `signoff run signoff/cells.toml` took 122 s against 54 to
62 s in CI before.

At 85244f4 signoff/primitives.toml took 309 s in CI: 32 cells (21 standalone,
now with res_high_po and res_xhigh_po, and 11 sweep cells of 176 islands
each, 1,936 islands), DRC 288 s of it in the local run of a1890b3; its
resistor rows compare each cell with the same kit devices in the schematic
(ratio 0.99998 to 1.0 at ff_100c and ss_0c). A first form of that bench
compared with the model at 27 C nominal and failed at ff_100c (1.076) and
ss_0c (0.956): the fet corners move the poly's width (sw_polycd), which the
analysis now reads too.

At 85ecbe2 signoff/primitives.toml took 198 s (with `make analysis` running
alongside) and signoff/cells.toml 67 s: 5 cells, 5 benches at 11 corners; the
schmitt bench's 50 us transient (about 11 s a corner on the extracted cell) and
the dff's 11 set-up transients take most of it.

signoff/primitives.toml at 5dee154: 193 s wall, SIGNOFF PASS (with `make analysis`
running on the same 8 cores). 27 cells: 18 standalone (the four device
primitives at three sizes, an nfet and a pfet mirror, an nfet and a pfet pair,
the C1/C2 array and its C2-at-half variant) and 9 sweep cells of 144 islands
each (1,296 islands, 2,592 placed cells); DRC took 118 s of it. 5 benches at 3
corners, the pair rows over 10 mismatch samples; 2 faults (ring_broken_corner,
cap_units_swapped), both caught.

signoff/primitives.toml, first run in CI at 9e880dd: 10 s wall, SIGNOFF PASS.
It holds 16 cells: 12 standalone (nfet_01v8_lvt and pfet_01v8_lvt in their
guard rings, nfet_03v3_nvt, cap_mim_m3_1, three sizes each) and 4 abutment
sweep cells of 64 islands each (each primitive beside the four primitives on
four sides in four flips: 512 placed primitive cells), all through DRC
(KLayout and Magic), LVS and extraction; 2 benches x 3 corners (tt_27c,
ss_0c, ff_100c); and the ring_broken_corner fault (its copy rebuilt with
`make gds`, the ring check failing on all 10 layouts with rings). Design
review R10 budgeted about 80 core-minutes for primitives and cells; the two
together now take about 15 s of wall time on 8 cores.

signoff/cells.toml: 2 cells, DRC (KLayout, Magic), LVS, extraction; 2 benches
x 11 corners = 22 ngspice runs (a DC sweep and one transient each).
signoff/bpsk_demod.toml simulates nothing yet: the block and its benches are
not built.

## Fingers in mismatch runs

The renderer wrote an N-finger device as `nf=1 m=N` until 151ff28; it now
writes `nf=1 mult=N m=N`, since the kit's mismatch term divides by
sqrt(l*w*mult) and mult defaults to 1.

- tests/test_multiplicity.py (40 fixed-seed instances of nfet_01v8_lvt
  W=0.42 L=4 at V_GS 0.45 V, tt_mm, one finger against four fingers as the
  renderer writes them): sigma ratio 0.498, mean ratio 3.966 on the new form;
  1.000 and 4.000 on the old one, which fails the test's 0.35 to 0.65 band
  (`python3 -m pytest -q -s tests/test_multiplicity.py`, run once with
  4be5e1d's `render.mos` swapped in).
- signoff/primitives.toml in CI at 151ff28: SIGNOFF PASS, pair offsets over
  10 samples npair_1x1x2 -5.30 to +3.45 mV and ppair_1x1x2 -7.20 to +5.40 mV;
  mirror ratio error nmirror_0p42x4x2x4 -0.13 % (ss_0c) to +1.84 % (ff_100c),
  pmirror_0p42x4x1x3 -2.03 % (ss_0c) to +1.53 % (ff_100c). These equal the
  figures at 5dee154: the rows are judged on Magic's extraction, which writes
  each finger as a device line of its own (npair_1x1x2: ten lines of W=1
  L=1), so the layout's runs had the right spread before. The old form
  reached the schematic runs only: our tests, `signoff sim --schematic` and
  the block's `/schematic` items.
- The pair bench on the schematic, `signoff sim signoff/primitives.toml
  comp_pair --corner tt_27c --schematic --samples 10`: sigma 5.91 mV
  (npair) and 10.6 mV (ppair, 2 of 10 samples outside the +-15 mV row) at
  4be5e1d; 4.16 mV and 7.56 mV, all inside, at 151ff28.
- Second simulation of the same point: npair_1x1x2's rendered schematic
  against its extracted netlist, 120 samples each (60 instances at seeds 3
  and 4, tt_mm, 100 nA a side, plain ngspice; a one-off deck on the
  extraction that CI left at 151ff28, not kept in the tree): sigma 3.39 mV
  and 3.95 mV.

## make analysis

On a clean clone of d145683: `python3 -m osslinkcells.analysis.fit` and then
`python3 -m osslinkcells.analysis.pick` (the make target's steps without its
`install`) took 1351 s together, run beside a CI run. The fit rewrote
design/device_fit.csv identically, the pick design/sizing.toml identically;
the report differed only in the commit it names.

## Second simulations of the hand analysis, at c162cfc and f6a751f

`make second`'s six commands, the first two at once (four ngspice each), then
the other four at once (two each): sim_reference and sim_tracking about 7 min
together, sim_cells, sim_link, sim_hold and sim_ramp about 4 min together.
Their results are design/second/*.toml; the report's Second simulations
section names each run.

## Earlier make analysis

`make analysis` at commit 227ecdb: 3 min 20 s wall (the device fit, 11
ngspice decks at 4 at once, about 16 s; the Schmitt at 11 corners and 4
input-bias schemes, about 35 s; 32 candidate designs at 11 corners, about
2 min). Not run in CI: its outputs are committed and CI builds from them.

## signoff/primitives.toml figures (SIGNOFF PASS)

Run at 9e880dd in CI. Every MOS cell's drain current over the same kit device
in the schematic: 0.99999997 to 1.0000003 at all three corners. Every MIM
cell's extracted capacitance over the kit model's: mim_2x2 1.061, mim_2x6
1.059, mim_4x4 1.055 (the same at every corner: capacitors stay typical);
Magic adds the met4-over-met3 overlap and the top plate's fringe to the
substrate.

Composites, run at 5dee154 (a local run of the same commit, `signoff run
signoff/primitives.toml`): mirror ratio error nmirror_0p42x4x2x4 -0.13 to
+1.84 % (ff_100c), pmirror_0p42x4x1x3 -2.03 (ss_0c) to +1.53 %; at L = 2 um
both had missed the 3 % row at ff_100c (3.49 % and 3.69 %), so the mirrors and
the I_c source units went to L = 4 um. Pair offset over 10 samples at tt_27c:
npair_1x1x2 -5.30 to +3.45 mV, ppair_1x1x2 -7.20 to +5.40 mV. C1/C2 array:
C2/C1 0.13 % under the unit ratio (C1 56.05 fF, C2 55.97 fF extracted, 46.2 fF
of it the five MIM units each); the C2-at-half array 13.2 % over its 2/5
(C2's wiring is a larger share of fewer units).

## signoff/cells.toml figures (SIGNOFF PASS), commit 85ecbe2

`signoff run signoff/cells.toml` at 85ecbe2 (local run, same figures in CI),
extracted netlists, least and greatest over the eleven corners:

| row | least (corner) | greatest (corner) | limit |
|---|---|---|---|
| clinv_v_m | 0.399 V (sf_100c) | 0.592 V (fs_0c) | 0.18 to 0.89 V |
| clinv_recover | 5.40 ns (tt_0c) | 7.49 ns (fs_100c) | <= 55 ns |
| inv_trip | 0.458 V (sf_0c) | 0.678 V (fs_100c) | 0.25 to 0.75 V |
| nor2_trip | 0.472 V (sf_0c) | 0.712 V (fs_100c) | 0.25 to 0.75 V |
| nor2 delays (four) | 0.292 ns (t_phl_b, ff_0c) | 0.740 ns (t_plh_a, sf_0c) | <= 10 ns |
| schmitt_delta | -0.041 (sf_0c) | +0.036 (fs_100c) | -0.05 to 0.05 |
| schmitt_hysteresis | 190 mV (fs_100c) | 290 mV (sf_0c) | 50 to 770 mV |
| schmitt_v_h, schmitt_v_l | V_H 0.610 (sf_0c) to 0.690 V (fs_0c) | V_L 0.320 (sf_0c) to 0.494 V (fs_100c) | V_H <= 0.83, V_L >= 0.17 V |
| dff_t_cq_rise, dff_t_cq_fall | 1.17 ns (rise, ff_100c) | 3.35 ns (fall, ss_0c) | <= 10 ns |
| dff_t_setup | 0.150 ns (ff_100c) | 0.457 ns (ss_0c) | <= 5 ns |
| dff_rise_glitch | 4.6 mV (fs_100c) | 8.1 mV (sf_0c) | <= 100 mV |
| area | inv 8.91, nor2 13.23, clinv 23.19, schmitt 56.96, dff 100.16 um2 | | |

The Schmitt's pfet stack was 1.0/1.0 first: its bench gave delta -0.059 at
sf_0c (bpsk's rise 4 ns slower than its fall), past the row; at 2.0/1.0 it meets it.

## Earlier: signoff/cells.toml figures at 227ecdb

CI run at commit 227ecdb (sizes of the hand analysis: clinv pfet 0.84/0.35).
Least and greatest over the eleven corners at 1.0 V, extracted netlists.

| row | least (corner) | greatest (corner) | limit |
|---|---|---|---|
| clinv_v_m | 0.399 V (sf_100c) | 0.592 V (fs_0c) | 0.18 to 0.89 V |
| clinv_recover | 5.40 ns (tt_0c) | 7.49 ns (fs_100c) | <= 55 ns |
| inv_trip | 0.458 V (sf_0c) | 0.678 V (fs_100c) | 0.25 to 0.75 V |
| inv_t_phl | 0.198 ns (ff_0c) | 0.361 ns (ss_100c) | <= 10 ns |
| inv_t_plh | 0.197 ns (ff_100c) | 0.413 ns (ss_0c) | <= 10 ns |
| area | inv 8.91 um2, clinv 23.19 um2 | | |

clinv is biased at i_lim_na = 300 nA from a bench current into a
diode-connected limiter replica. The hand analysis's V_M at tt 27 C is
0.527 V against 0.508 V from ngspice on the schematic (tests/test_clinv_trip.py).

At commit b3737a8 (estimated sizes, clinv pfet 0.42/0.35) the same rows gave
V_M 0.396 to 0.592 V and recovery 5.27 to 6.44 ns.
