# Review table

The project's table of review findings: the twelve of "Design review of the
plan" (R1 to R12) and the two cases of the second review of the plan (the
issue "Cases from a second review of the plan"). Each row names the test or
run that answers the finding and its status now. An open finding is answered
by an issue not yet done, named by its subject after the order of work
("osslinkcells: architecture", section 10); every open finding also stands as
a row in signoff/pending until its test or run passes.

## Design review of the plan

Figures marked analysed come from `make analysis` (docs/analysis.md, which names its commit;
R1, R2, R4, R5 and R8 first at 227ecdb, R6 at 85244f4) and from `make test` in `.ci/run`.

| id | finding | test or run that answers it | status |
|---|---|---|---|
| R1 | At sf and fs the Schmitt's centre sits off a fixed input bias; bpsk's duty error (0.06 to 0.09 at 400 mV) closes the t_M window | cells.toml schmitt row: duty error at 16 MHz, 400 mV, every corner; link prints t_high_ns and t_low_ns; the analysis's delta compared with them at one corner | analysed: docs/analysis.md gives V_H, V_L and delta per corner and input-bias scheme; fixed bias reaches delta -0.054 (sf_0c), the chosen low-pass servo (from bpsk, design notes) 0.028 worst; trip points against ngspice at tt 27 C in tests/test_schmitt.py (V_H 12 mV low, V_L 3 mV high). the schmitt cell's row holds delta within 0.05 at every corner (-0.041 at sf_0c, signoff/cells.toml at 85ecbe2); the analysis leaves the Schmitt's delays out and misses that sign (listed). Open: link t_high_ns/t_low_ns on the block |
| R2 | DFF edge and data sense unstated; a slow clinv recovery after two flips one period apart loses a transition at ss_0c | patterns with back-to-back flips and long runs; pytest that stimulus, bit counter and Verilog model read protocol.py; the recovery bound against the simulated ph_tr high time at ss_0c | analysed: recovery bound per corner in docs/analysis.md (recovery 7.7 to 10.0 ns, at least 26.4 ns left below t_M,min - 5 ns); clinv recovery simulated in signoff/cells.toml (worst 7.5 ns, fs_100c). protocol.py holds the senses; the dff cell is falling-edge (tests/test_dff.py switch-level model, and its bench's rise_glitch_mv at most 8.1 mV). Open: patterns, ph_tr high time at ss_0c on the block |
| R3 | The benches as first planned ran 550 to 785 transients; one corner's range deck passed signoff's 30-minute limit | docs/runs.md: measured time of one 64-bit transient on the extracted block, each run's transient count (at most 350) and wall time | open: the link deck (benches/link.sp, 81 periods at 16 MHz) is written; no block to time it on yet, so docs/runs.md has no transient time |
| R4 | I_c at 4x width never breaks power_uw <= 10; a margin on unlabelled nets voids a fault run; a half-sized C2 must still build | the analysis's faulted-power prediction; the four I_c entries in signoff's faults check; pytest: the C2 patch halves C2 in the netlist and the GDS | analysed: docs/analysis.md predicts 2.15 uW and 2.84 uW with I_c at 4x (ramp clipping included), so a goal at prediction + 25 % (2.69 uW) is exceeded by the fault; power_uw <= 10 stays a listed miss. cap_array built with unequal counts: the C2-at-half array (5 and 2 units) builds and passes DRC, LVS and the centroid check in signoff/primitives.toml. Open: the goal, the fault entries, the block's labels and the render pytest of the C2 patch |
| R5 | C_par (8 to 12 % of C) and a coarse MIM unit put a layout sized before extraction off-centre | the ramp model against ngspice with the extracted C_tot; the committed capacitance file names its run; one sizing step moves t_M by at most 2 % | analysed: C_par estimate 6.12 fF written into design/sizing.toml; I_c mirror 53/25 units, one step 1.9 % (<= 2 %); the MIM unit step is 20 % and is not the fine knob. Ramp model against ngspice at tt 27 C within 2.2 % (tests/test_ramp.py). Open: extracted C_par file and the second sizing pass |
| R6 | Resistor drift (res_xhigh_po 1.28x over 0 to 100 C) and passive spread outside the locked corners move t_M out of the window | the analysis's table of t_M per bias scheme at the 11 corners and the crossed corners; bias-cell rows for I_c and V_M at 0 and 100 C | analysed: t_M spread over the eleven corners (a) 27.8 %, (b) 8.6 %, (c) 4.0 %; crossed with the kit R and C corners (b) 39 % (docs/analysis.md at 85244f4). Resistors are read as the kit's model builds them (passives.model_resistance, held to ngspice): the sheet alone read res_high_po 12 to 18 % low; the fet corner's poly CD moves it about 3.5 %; ngspice gives res_xhigh_po no temperature coefficient, so the drift-cancelling mix of the first analysis does not hold in simulation (listed). Open: bias-cell rows, make characterise |
| R7 | Power-up never simulated: a zero-current state, sin settling, an undefined DFF | cells.toml bias power-up rows (vdd ramps of 1 and 100 us, uic, carrier present, every corner); the start-up-removed patch must fail them | open: not built yet, "Cells: schmitt, nor2, dff, bias" |
| R8 | The ramp model left out the pedestal and the NMOS-switch ceiling | pytest: the ramp model on a normal half-cycle after a stretched one | answered: osslinkcells/analysis/ramp.py has the ceiling and the pedestal by charge balance; tests/test_ramp.py holds it to ngspice on a normal half after a stretched one within 2.2 %; the pedestal is 2 mV with bare switches and 16 mV with 5 fF on x, not tens of mV |
| R9 | A search whose start point fails prints 0 or the floor, which passes its row | pytest of the searches and bit counter on a behavioural stand-in: start point fails, a hole, the floor reached, one flipped bit, latency off by one | partly answered: the bit counter (osslinkcells/protocol.py count_errors) and the link post script are tested on a behavioural stand-in (tests/test_protocol.py, tests/test_link_post.py: trips on every half, a flip with no or two ph_tr falls, one flipped bit, latency off by one, a clinv that never trips voids the margin); the range and amplitude searches are not written |
| R10 | Abutment pairs as separate cells: 110 to 440 cells, past the time budget | primitives.toml: one sweep cell per primitive; its wall time and cell count in docs/runs.md | answered: signoff/primitives.toml signs off 12 standalone cells and one sweep cell per primitive (4 cells of 64 islands: each primitive beside nfet, pfet, nvt and mim on four sides in four flips), schematics rendered from the same island list; the whole run took 10 s in CI at commit 9e880dd (docs/runs.md) |
| R11 | An LVT finger under 0.42 um has no model bin; every run fails | tests/test_mos.py: 0.415 um rejected, 0.42 um accepted | answered: tests/test_mos.py passes (`make test` in `.ci/run`, commit b3737a8) |
| R12 | A ring check that looks for closed loops never sees a broken ring | the ring-broken fault fails the ring check; pytest: a ring declared but not drawn fails | answered: osslinkcells/checks/rings.py checks each declared ring (closed tap band, contacts on every side at most 2.0 um apart, the guarded diffusion inside); tests/test_rings_check.py covers a ring declared but not drawn and one grid step open at a corner; the ring_broken_corner fault in signoff/primitives.toml is caught |

## Second review of the plan

| case | held for the plan | rule adopted | where written | status |
|---|---|---|---|---|
| 1. The bit counter reports zero errors while the demodulator trips on every half-cycle ("osslinkcells: architecture", section 6: data sampled once a bit; range bench; rows bit_errors, f_low_mhz, f_high_mhz). | Holds. At a corner with t_M = 33 ns, 11 MHz gives T = 90.9 ns and half-cycles of 45.5 ns, so every normal half trips and ph_tr falls twice a period. data is right from 33 ns into the bit until the second half's trip at 45.5 + 33 = 78 ns makes it wrong; the sample at 0.75T = 68 ns sees it right, so 0 errors and f_low reads 11 MHz, though normal halves trip below 1/(2 x 33 ns) = 15.2 MHz and the limit is 14 MHz. The margin row, at tt 27 C and 16 MHz only (T/2 = 31.25 ns < 33 ns), does not see it. | In link, range and amplitude, also count as a bit error every ph_tr fall without a phase flip, and every flip without exactly one ph_tr fall. | benches/README.md, "Bit counting" | not built yet: listed in signoff/pending |
| 2. The frequency-tracking bias, scheme (c), follows the data pattern as well as the carrier, by a factor of 2 ("osslinkcells: architecture", section 2). | Holds. bpsk is the only digitized carrier; equal bits give one bpsk cycle per T, alternating bits merge the halves into one cycle per 2T, so I_c = C_s*V*f halves and t_M doubles. t_M > T/2 on equal bits and t_M < T on alternating bits cannot both hold. Sized on random data (on average 0.75 bpsk cycles per T) for t_M = 0.71T, a sustained 0101 payload (0.5 cycles per T) moves t_M by 0.75/0.5 = 1.5 to 1.07T, as the case says (sized on equal bits it would be 2 x 0.71T = 1.42T); either is past T, so no stretched half trips and data freezes. | C_s is switched at a rate that phase flips do not change (e.g. from the rectified carrier, a pulse every half-cycle whatever the phase); benches with I_c settled on all-equal and on alternating data at 14, 16 and 18 MHz. | docs/design-notes.md, "Bias scheme (c): what C_s switches on" | not built yet: listed in signoff/pending |
