Design review
=============

The project's table of the design review's findings: R1 to R12 of the first
round and S1 to S9 of the second ("Design review of the plan"), and the two
cases of the second review of the plan. Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and
its status now. A finding is open until its test or run passes; every open
finding also stands as a row in signoff/pending (named in the status).

Severity: *serious* breaks a locked row or voids a sign-off run at some corner
or seed; *minor* costs budget, order of work or accuracy without breaking a
row by itself. The second round's severities are the review's own; the first
round gave none, so they are ours.

Figures marked analysed come from ``make analysis`` (the hand analysis report,
which names its commit: R1, R2, R4, R5 and R8 first at 227ecdb, R6 at
85244f4; the report names the commit of its run) and from ``make test`` in ``.ci/run``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 22 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - R1
     - At sf and fs, 400 mV peak, the Schmitt's centre sits 0.05 to 0.15 V off a fixed input bias; bpsk's duty error (0.06 to 0.09) closes the t_M window, and f_low or f_high fails.
     - serious
     - The window written with delta and t_d; sin biased by a servo from bpsk (the Schmitt inverts, design notes, "Input bias"); Schmitt devices W*L >= 1 um2.
     - signoff/cells.toml schmitt rows (duty error at 16 MHz, 400 mV, every corner); link's t_high_ns and t_low_ns; the analysis's delta against them at one corner.
     - Partly answered: the schmitt cell holds delta within 0.05 at every corner (-0.041 at sf_0c, signoff/cells.toml at 85ecbe2); the analysis's trip points are within 12 mV of ngspice (tests/test_schmitt.py). Open: the analysis leaves the Schmitt's delays out (osslinkcells:analysis:schmitt_delays); the servo is not built (osslinkcells:cells:input_bias); link on the block (osslinkcells:study:delta).
   * - R2
     - The DFF's edge and the data sense were unstated; a slow clinv recovery after two flips one period apart loses a transition at ss_0c.
     - serious
     - The DFF samples bpsk_b on ph_tr's fall; senses, bit mapping and latency written once in osslinkcells/protocol.py; the recovery bound sized in the analysis.
     - Patterns with back-to-back flips and long runs; a pytest that the stimulus, the bit counter and the Verilog model read protocol.py; the recovery bound against ph_tr's high time at ss_0c.
     - Partly answered: the recovery bound per corner in the hand analysis report (7.7 to 10.0 ns, at least 26.4 ns to spare); clinv recovery simulated at 7.5 ns worst (fs_100c); the dff cell is falling-edge (tests/test_dff.py). The stimulus and the bit counter read protocol.py. Open: the Verilog model (osslinkcells:views:verilog), ph_tr on the block (osslinkcells:study:recovery).
   * - R3
     - The benches as first planned ran 550 to 785 transients; one corner's range deck passed signoff's 30-minute limit.
     - serious
     - A budget by count: at most 350 transients a bpsk_demod run; range by end-check and bisection, amplitude from the predicted edge.
     - "Runs": one 64-bit transient timed on the extracted block, each run's transient count and wall time.
     - Open: no block to time (osslinkcells:study:runs_timing).
   * - R4
     - I_c at 4x width never breaks power_uw <= 10; a margin on unlabelled nets voids a fault run; a half-sized C2 must still build.
     - serious
     - A power goal at the prediction plus 25 %; separate fault entries for margin_mv and bit_errors; probed nets labelled; cap_array with unequal counts; a fault's build never reruns the analysis.
     - The analysis's faulted power; the four I_c entries in signoff's faults check; a pytest that the C2 patch halves C2 in netlist and GDS.
     - Partly answered: the C2-at-half array builds and passes DRC, LVS and the centroid check (signoff/primitives.toml). Open: the goal, the fault entries and the labels wait for the block (osslinkcells:block:goal_power, osslinkcells:fault:c2_half, osslinkcells:fault:ic_x4, osslinkcells:block:labels).
   * - R5
     - C_par (8 to 12 % of C) and a coarse MIM unit put a layout sized before extraction off-centre.
     - serious
     - C_par read from a committed file of extracted capacitances and the sizing iterated once; the mirror ratio as the fine step.
     - The ramp model against ngspice with the extracted C_tot; the committed capacitance file names its run.
     - Partly answered: the ramp model against ngspice on the schematic within 2.2 % (tests/test_ramp.py). Open: the extracted file and the second pass (osslinkcells:study:c_par, osslinkcells:study:ramp_model).
   * - R6
     - Resistor drift and the kit's passive spread outside the locked corners move t_M out of the window.
     - serious
     - Three bias schemes compared with passive drift and spread as named terms; the frequency-tracking scheme (c) chosen.
     - The analysis's table of t_M per scheme at the eleven corners and at the crossed corners; the crossings on the block's shortest bench.
     - Analysed: t_M spread over the eleven corners (a) 27.8 %, (b) 8.6 %, (c) 4.0 %; crossed (b) 39 %, (c) 6.3 %. Open: scheme (c) built and run at the crossings (osslinkcells:analysis:scheme_c, osslinkcells:study:crossings); ngspice gives res_xhigh_po no temperature coefficient (osslinkcells:study:xhigh_tc).
   * - R7
     - Power-up never simulated: a zero-current state, sin settling, an undefined DFF.
     - serious
     - A power-up bench for the reference at every corner; the block's preamble longer than the measured settling.
     - signoff/cells.toml power-up rows; the start-up-removed patch must fail them.
     - Open: the reference is not built (osslinkcells:cells:reference_powerup, osslinkcells:fault:startup_gone, osslinkcells:bench:preamble).
   * - R8
     - The ramp model left out the pedestal and the NMOS-switch ceiling.
     - serious
     - Full-swing steering; pedestal and ceiling in the ramp model.
     - pytest: the ramp model on a normal half after a stretched one.
     - Answered: tests/test_ramp.py holds the model to ngspice within 2.2 %. The pedestal with a large C_x is S1.
   * - R9
     - A search whose start point fails prints 0 or the floor, which passes its row.
     - serious
     - A bench prints no figure when its start point fails.
     - pytest of the searches and the bit counter on a behavioural stand-in.
     - Partly answered: the bit counter and the link post script (tests/test_protocol.py, tests/test_link_post.py). Open: the range and amplitude searches (osslinkcells:bench:standin).
   * - R10
     - Abutment pairs as separate cells: 110 to 440 cells, past the time budget.
     - minor
     - One sweep cell per primitive, its schematic from the same island list.
     - signoff/primitives.toml's wall time and cell count in "Runs".
     - Answered: one sweep cell per primitive ("Runs").
   * - R11
     - An LVT finger under 0.42 um has no model bin; every run fails.
     - minor
     - The MOS generator rejects W < 0.42 um per finger.
     - tests/test_mos.py: 0.415 um rejected, 0.42 um accepted.
     - Answered.
   * - R12
     - A ring check that looks for closed loops never sees a broken ring.
     - serious
     - Generators declare their rings; the check requires each closed around what it guards.
     - The ring_broken_corner fault fails the ring check; a pytest with a ring declared but not drawn fails.
     - Answered: tests/test_rings_check.py; the fault is caught in signoff/primitives.toml.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 22 30

   * - case
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - 1
     - The bit counter reports no error while the block trips on every half-cycle (t_M = 33 ns at 11 MHz: the sample at 0.75T sees the right data).
     - serious
     - In link, range and amplitude, every ph_tr fall without a flip and every flip without exactly one fall is also an error ("Benches", "Bit counting").
     - tests/test_protocol.py on a behavioural stand-in.
     - Partly answered: protocol.count_errors and link_post.py. Open: range and amplitude (osslinkcells:bench:bit_counting).
   * - 2
     - Scheme (c) switched from bpsk follows the data by a factor of 2: no t_M holds on both equal and alternating bits.
     - serious
     - C_s switched at a rate that flips do not change: clk2f, one pulse every half-cycle (design notes, "Bias scheme (c)").
     - t_M/T on equal and on alternating data: at 11 and 21 MHz at tt_27c in the hand analysis report's second simulations; at 14, 16, 18 MHz within 5 % of each other in the cells' bench.
     - Partly answered: +0.013 at 11 MHz and +0.014 at 21 MHz (alternating less equal) in the second simulations. Open: 14 to 18 MHz, other corners, the cells' bench (osslinkcells:bench:data_pattern).

Second round: the frequency-tracking bias
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 22 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - S1
     - The I_c source's drain node x carries 10 to 16 fF; after a stretched half it shares 0.74 V * C_x/(C_x + C_tot) onto the released capacitor: 119 mV at 10 fF leaves 21 mV of margin, and at 14 fF a normal half trips.
     - serious
     - x isolated from the unit array (a cascode or an equivalent); pedestal under 20 mV at every corner; C_x in the committed capacitance file.
     - The ramp core's bench: a normal half after a stretched one against the ramp model with the extracted C_x, within 10 %; the pedestal per corner.
     - Answered in the analysis: C_x of the drawn array is about 38 fF (10 fF of junction within 5 % of ngspice for the drawn ad and pd, 26 fF of drain bar, an estimate), so without isolation the pedestal is 60 to 80 mV in schematic runs, and 20 to 24 mV even with the reset's overlap. The fix is a pfet cascode between the array and the switches, its gate from a diode fed by four units, together with the released capacitor's reset held 4 ns or more past its switch (two 0.42/2 inverters): 7 to 19 mV in the schematic runs at tt_27c, ss_0c, ff_100c and fs_100c (16 MHz; fs_100c also at 21 MHz), and the model's per corner in the hand analysis report, Decision margin (design notes, Ramp core: the pedestal). Open: the knee at fs corners (osslinkcells:analysis:ceiling), the overlap's fixed delay (osslinkcells:analysis:overlap_cost), the chain's bench (osslinkcells:cells:reset_chain), the ramp core (osslinkcells:cells:ramp_core) and the extracted C_x (osslinkcells:study:c_par).
   * - S2
     - At a flip's cusp the band detector's overdrive lasts 2h/(A*omega), 4.7 ns at 18 MHz and 400 mV; a missed cusp halves f_sw and every bit is lost.
     - serious
     - No band detector: clk2f from bpsk's edges merged with ph_tr's falls, two events a period while t_M lies in its window, with no comparator; its stuck state needs a preamble of equal bits (design notes, clk2f source).
     - The hand analysis report, clk2f source (the band detector's comparator current per corner) and Second simulations (events a period at 21 MHz and 1.0 V on alternating data; the stuck state entered and left). Cell rows: exactly 2 pulses a period on equal, alternating and PRBS data at 11, 16, 21 MHz, 400 mV and 1.0 V, every corner.
     - Answered in the analysis: two band comparators would need over 2 uW at 9 of 11 corners; the merged source gave 2 events in every period at tt_27c in the second simulations. Open: the cell and its rows (osslinkcells:cells:detector), the preamble (osslinkcells:bench:preamble).
   * - S3
     - Without a carrier the Schmitt and its RC servo oscillate; every half trips, ph_tr strobes and data toggles.
     - serious
     - A hold: n_h source units into a MIM unit, emptied by every clk2f pulse and judged by a clinv, holds C1, C2 in reset and ph_tr high. With the merged clk2f source the longest quiet time in normal operation is t_M + t_d, so the hold ramp is slower than the ramps; a latch clocked by clk2f keeps it held between the relaxation's edges, and while held clk2f is gated off the reference so I_c stays the carrier's (design notes, The hold).
     - The hand analysis report, The hold (peak and trip per corner, 11 to 21 MHz) and Second simulations (sim_hold: the trip after the last pulse and the peak, tt_27c, ss_0c, ff_100c). Block bench of carrier loss and return.
     - Sized in the analysis: one unit into one MIM unit; its peak at least 330 mV under V_M in normal operation (the hand analysis report, The hold). The trip agrees with its schematic run within 15 % at tt_27c, ss_0c and ff_100c; the peak misses (the reset's kick, osslinkcells:analysis:hold_peak). Open: the cell with its latch and the reference's gating (osslinkcells:cells:hold), the block bench (osslinkcells:block:carrier_loss).
   * - S4
     - A 100 us supply ramp at eleven corners and under the start-up fault passes the cells configuration's budget about fourfold.
     - serious
     - In CI the 100 us ramp at the slowest corner only; the cells configuration counted in carrier periods, under 20,000.
     - The hand analysis report, Carrier periods of the cells configuration (a plan); then "Runs": the cells run's carrier periods and wall time.
     - Planned under 20,000 (the hand analysis report); open until the reference's and clk2f source's benches are in the cells configuration and a run's count stands in doc/runs.md (osslinkcells:budget:cells_periods).
   * - S5
     - One MIM unit of five is 18 % of C_tot: the MIM counts cannot be the 2 % step.
     - minor
     - The mirror ratio as the fine trim, at least 50 units on its finer side.
     - The analysis prints the t_M step of one mirror unit.
     - Answered: N_c = 66 units on the finer side; one unit moves t_M by 1.5 % (the hand analysis report, Reference).
   * - S6
     - The ramp core was to be routed with scheme (b)'s mirror; scheme (c) picks another.
     - minor
     - The analysis for scheme (c) runs before the ramp core.
     - Order of work.
     - Answered for the order of work: the analysis for scheme (c) picks the mirror (N_c / N_s), the reference, the hold and the isolation of x before the ramp core is drawn (osslinkcells:cells:ramp_core).
   * - S7
     - The analysis over-predicts the margin by 16 to 45 % at four of five corners: the fit puts the clinv trip 6 to 30 mV high and delta leaves the Schmitt's delays out.
     - serious
     - The analysis predicts V_M within 10 mV and delta within 0.01 of the cell benches at every corner, and the margin on the bench's definition.
     - The analysis's V_M, delta and margin against the clinv, schmitt and link benches at one corner each.
     - Answered in the analysis: the device fit is made at each drawn width (the kit bins its models in W; the 1 um fit put V_M 12 to 33 mV high), V_M is within 10 mV of the clinv bench at every corner, delta with the Schmitt's delays within 0.01 of the schmitt bench at every corner, and the margin on the link bench's definition within 10 mV of the link bench on a stand-in with an ideal I_c at tt_27c and sf_0c, 16 mV off at ss_0c (a listed miss; the hand analysis report, Second simulations; the runs it names). Open: that miss (osslinkcells:analysis:second_misses) and the in-run level's model at ff_100c (osslinkcells:analysis:v_m_in_run). The margin the analysis predicts for the block itself is 89 mV at tt_27c and negative at fs_0c and fs_100c, where the model's stretched ramp stops at the cascode's knee (osslinkcells:analysis:ceiling).
   * - S8
     - Two definitions of V_M: the in-run level and the DC trip give 149 or 92 mV of margin on one run.
     - serious
     - One definition, the in-run level, written once; the analysis predicts on it and states the DC trip beside it.
     - pytest of the margin on a record where the two differ.
     - Answered: protocol.in_run_v_m, protocol.decision_margin and protocol.half_kind hold the definition; benches/link_post.py and the analysis call them (tests/test_protocol.py: the margin on a record whose in-run level and DC trip differ; tests/test_link_post.py). The report prints the DC trip beside the in-run level.
   * - S9
     - The bit counter counts a ph_tr fall in period 0, after a first half set by the Schmitt's initial state (ss_0c, 13.19 MHz).
     - minor
     - The counter judges from protocol.PREAMBLE_PERIODS, a constant, never from a point chosen per run; data from the first flip after it.
     - tests/test_protocol.py: a fall in the preamble is not counted, one in the first judged period is; tests/test_link_post.py: a stimulus of another preamble is refused.
     - Answered by the tests; PREAMBLE_PERIODS is not yet the settled point of a power-up bench (osslinkcells:bench:preamble): the reference's settling is still open (osslinkcells:analysis:settling).
