# Benches

Each bench is one plain ngspice deck with a `.control` script that prints its
figures as `name = number`; signoff supplies the models, the corner, the seed
and the cells (extracted where a layout exists), and judges the rows of the
configuration that names the bench. Every run uses one thread
(`set num_threads=1`) and its own run folder.

| deck | configuration | figures | what it does |
|---|---|---|---|
| clinv.sp | signoff/cells.toml | v_m_v, t_recover_ns | clinv with one inv load; vbias from a diode-connected pfet_01v8_lvt of the limiter's size fed by i_lim_na (design/sizing.toml); V_M by a DC sweep of in; recovery from a 0.5 ns fall of in to out rising through vdd/2 |
| inv.sp | signoff/cells.toml | v_trip_v, t_phl_ns, t_plh_ns | inv driven by an inv, loaded by two inv inputs; trip by a DC sweep; delays vdd/2 to vdd/2 |
| nor2.sp | signoff/cells.toml | v_trip_v, t_phl_a_ns, t_plh_a_ns, t_phl_b_ns, t_plh_b_ns | inputs from invs, y loaded by two inv inputs and 3 fF (an ideal capacitor for the DFF clock and wiring) |
| schmitt.sp | signoff/cells.toml | v_h_v, v_l_v, hysteresis_mv, delta, delta_drift, t_high_ns, t_low_ns | trip points from a 1 ms triangle on sin; delta at 16 MHz, 400 mV at vin through an ideal 1 pF, sin biased by an ideal 10 MOhm low-pass from bpsk (the planned servo), read over 16 periods after 40 us; delta_drift is delta less the same over 16 periods from 30 us, and shows whether the bias had settled; steps of at most 0.5 ns read delta within 0.0003 of 0.1 ns steps (tt 27 C) |
| dff.sp | signoff/cells.toml | t_cq_rise_ns, t_cq_fall_ns, rise_glitch_mv, t_setup_ns | clock and data from invs, q loaded by one inv; q held while clk is high (rise_glitch_mv); set-up by a bisection to 0.05 ns in 11 transients, from s = 5 ns, which must capture both ways, and s = -7.8 ns, which must capture neither, else no bracket and no figure |
| prim_mos.sp.j2 | signoff/primitives.toml | CELL_id_ratio | drain current of each MOS cell over the same kit device line in the schematic, V_GS 0.6 V, V_DS vdd/2 |
| prim_mim.sp.j2 | signoff/primitives.toml | CELL_c_ratio | capacitance of each MIM cell over the kit device line's, 1 MHz on the top plate |
| prim_res.sp.j2 | signoff/primitives.toml | CELL_r_ratio | resistance of each poly resistor cell at 1 uA over a chain of the same kit devices, same corner and temperature |
| comp_mirror.sp.j2 | signoff/primitives.toml | CELL_err_pct | a bench current into the diode-connected reference, out held at vdd/2 by a source that measures its current: (I_out / (N_out / N_ref * I_in) - 1) * 100 |
| comp_pair.sp.j2 | signoff/primitives.toml | CELL_offset_mv | both sides diode-connected, each fed the same current: v(g1) - v(g2); under a row's samples signoff draws fixed-seed mismatch, elsewhere it is the layout's systematic offset |
| comp_cap.sp.j2 | signoff/primitives.toml | CELL_ratio_err_pct | 1 MHz on one top plate at a time, every other net at AC ground, C = Im(I) / (2 pi f); C2/C1 over the unit-count ratio, as an error in % |

The primitive benches are templates: osslinkcells.primitives.library renders
them to build/benches with every primitive cell of its list.

Both decks read the sizes as parameters from build/netlist/sizing.spice
(`make netlists`), so a bench's bias device follows the sizing.

## The block's benches

`link`, `range` and `amplitude` of signoff/bpsk_demod.toml, as planned in
"osslinkcells: architecture", section 6. Only `link` is written; it waits for
the block.

### Stimulus

benches/stimulus.py writes tests/cases/bpsk_prbs64.spice: a preamble of
PREAMBLE_PERIODS carrier periods (osslinkcells/protocol.py) with a flip every
period, then a PRBS-7 of 64 bits (seed 0x5d), one bit per carrier period, the
phase flipping only at whole periods. Times are multiples of the parameter
`tper` and the amplitude is the parameter `amp`, so one file serves every
frequency and amplitude (`alterparam`, then `reset`). The include carries its
bits and its preamble length as comment lines, which the post script reads
back.

### Bit counting

Sampling data once a bit at protocol.py's latency alone misses a block that
trips on every half-cycle: at t_M = 33 ns and 11 MHz, data is right from
33 ns into each bit until the second half's trip at 78 ns, so a sample at
0.75T = 68 ns counts no error although ph_tr strobes twice a period. So each
of link, range and amplitude counts as bit errors, added together:

1. every judged bit whose data, sampled at protocol.py's fixed latency,
   differs from the sent bit;
2. every ph_tr fall in a judged carrier period that holds no phase flip;
3. every judged phase flip whose stretched half holds other than exactly one
   ph_tr fall.

Judged periods start at PREAMBLE_PERIODS, a constant of protocol.py, never at
a point chosen per run: the first half-cycle of a run is set by the Schmitt's
initial state, and a ph_tr fall there is no error of the block. Data is judged
from the first flip in the judged periods, since the DFF's state before it is
not defined. A stimulus whose preamble differs from PREAMBLE_PERIODS is
refused. PREAMBLE_PERIODS is the stimulus's preamble today; it becomes the
settled point that the reference's power-up bench shows, once that bench
exists.

The counter is osslinkcells.protocol.count_errors; tests/test_protocol.py
holds it on a behavioural stand-in of the block (protocol.decide): a trip on
every half-cycle with data right at the sampling point (counts errors), a flip
with no ph_tr fall, a flip with two, one flipped bit, a latency off by one,
the window's edges at delta = 0, a fall in the preamble (not counted) and one
in the first judged period (counted).

### Decision margin

benches/link_post.py reads the run's record (link.txt) and prints
`bit_errors` and `margin_mv`:

    margin = min(V_M - peak of every normal half-cycle,
                 peak of every stretched half-cycle - V_M)

on both ramps over the judged periods, V_M being the trip level of that very
clinv in that very run: out_1 (out_2) when j_1 (j_2) crosses vdd/2 falling,
the median over the run. The arithmetic is written once, in
osslinkcells/protocol.py (in_run_v_m, decision_margin, half_kind: a half
longer than 0.75 of a period is stretched), and the hand analysis predicts the
margin with the same functions; the clinv's DC trip stands beside it there.
A record that cannot be read, or a clinv that never trips, prints nothing for
the figure it voids: a void run fails its row, and never prints a default.
