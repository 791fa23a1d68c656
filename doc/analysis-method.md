# Hand analysis: method

How the hand analysis gets its figures; the figures themselves are in the
Hand analysis report, and the rules that pick the sizes in the Design notes,
section Sizing pick. Voltages are in V, times in s, capacitances in F, W and
L in um.

## Device fit

We model each device with a simplified EKV equation (C. Enz, F.
Krummenacher, E. Vittoz, "An analytical MOS transistor model valid in all
regions of operation", 1995, section 3): forward and reverse currents,
bulk-referenced, with DIBL (sigma) and a first-order mobility term (theta):

    U_T = k T / q
    V_P = (V_GB - V_T0 + sigma V_DS) / n            pinch-off voltage
    i_f = ln^2(1 + exp((V_P - V_SB) / (2 U_T)))     forward
    i_r = ln^2(1 + exp((V_P - V_DB) / (2 U_T)))     reverse
    I_D = I_spec (W/L) (i_f - i_r) / (1 + theta max(V_GS - V_T0, 0))

I_spec is the specific current of one square, 2 n mu C_ox U_T^2. A pfet is
the same equation with every voltage measured down from its bulk at vdd, so
its parameters are positive numbers too. Where a saturation voltage is
needed (the ramp's ceiling) we take V_DSsat = U_T (2 sqrt(i_f) + 4), about
4 U_T in weak inversion (C. Enz, E. Vittoz, "Charge-Based MOS Transistor
Modeling", 2006, section 3.7).

The five parameters are fitted per model, L and corner to DC runs of the
kit's models, one ngspice deck per corner of the block's corner list:

- nfet_01v8_lvt and pfet_01v8_lvt, one finger, at W = 0.42, 0.84, 1 and
  2 um and L = 0.35, 0.5, 1, 2 and 4 um; V_GS from 0 to vdd in 10 mV steps at
  V_DS = 0.05, 0.5 and 1.0 V, source and bulk on the rail. A device is taken
  at its own drawn W: the kit bins its models in W as well as L, and near
  threshold a 0.42 um nfet at L = 0.35 carries 1.7 (tt 27 C) to 3 (sf 0 C)
  times the current per um of a 1 um one. Fitted at 1 um alone, the clinv's
  trip read 12 to 33 mV high and V_GS(M_1) 25 mV high.
- The fit is Levenberg-Marquardt on ln(I_D), with Marquardt's scaling and a
  forward-difference Jacobian. A parameter at its bound whose gradient points
  out of the region is held there for that step, so the others keep
  converging rather than stalling on a clipped step. n is held at 1 or more,
  theta at 0 or more.
- Starting values: n from the steepest subthreshold slope at the middle
  V_DS, and V_T0 where that sweep carries I_spec (W/L) ln^2 2, the current at
  V_P = 0, with a textbook I_spec; two starts in sigma, since a long device
  has almost no DIBL and a short one some tens of mV/V.
- Only points above 1 pA enter the fit: ngspice's abstol is 1 pA. For the
  same reason the decks set gmin three decades under it: the default gmin
  across the drain junction is the whole of the drain current below
  V_GS = 0.1 V at 0 C.
- The error is reported over V_GS >= 0.2 V, where the analysis uses the
  devices.

Hazard: the body effect is checked, not fitted. A sweep of the nfet at
L = 1 um with V_SB = 0.3 V at V_DS = 0.5 V is run and its error reported. The
equation's one n sets both the subthreshold slope and the threshold shift
(n - 1) V_SB, and the kit's lvt nfet has a slope of n = 1.2 to 1.4 but a shift
of only about 0.2 V_SB; fitted together, that one L's n and I_spec leave
those of its neighbours and its error at V_SB = 0 doubles. So the equation
overstates the body effect (the Hand analysis report, section Limits of this
analysis).

## Ramp

A pfet source I_c from vdd feeds node x, the source's drain; the pfet switch
gated by bpsk_b steers it into C1 (out_1) while bpsk is high, the one gated by
bpsk into C2 (out_2) while bpsk is low, and an nfet switch holds the idle
capacitor at 0 V. C_tot = C + C_par is the capacitance on out_1 (or out_2);
C_x is the capacitance on x: the source's drain junction, both switches'
source junctions, the on switch's gate and wiring. The pedestal and the
ceiling are in the model because the first model left them out
(Design review of the plan, R8).

Node x. The on switch's gate is at 0 V, so it carries I_c only with V_SG = V_x
at its threshold or above. While out is low, x sits at the switch's floor
V_floor and the switch is saturated (pfet_01v8_lvt W = 0.42, L = 0.35 at 0.5 uA, tt, 27 C:
0.46 V with out at 0, 0.50 V with out at 0.31 V); once out passes
V_floor - V_switch, x follows out at the switch's drop V_switch:

    x(v) = max(V_floor, v + V_switch)               v: the voltage on out

We solve the switch's equation for V_x by bisection, taking V_floor with out
at the normal peak (the level that sets the next pedestal) and V_switch near
the top (the stretched peak).

Charge. I_c charges C_tot and C_x together. A half-cycle of length t_h starts
with the released capacitor at 0 V and x where the last one left it, x_0:

    Q = C_x x_0 + I_c t_h,  V_k = max(V_floor - V_switch, 0)
    v = 0                                    if Q <= C_x x(0)   (x charged up to its floor first)
    v = (Q - C_x V_floor) / C_tot            if Q <= C_tot V_k + C_x x(V_k)
    v = (Q - C_x V_switch) / (C_tot + C_x)   otherwise
    V_peak = min(v, V_ceil),  x_end = x(V_peak)

The pedestal is the same step with t_h = 0. In the steady state of normal
halves x starts and ends at one level, so the normal peak I_c t_h / C_tot has
no pedestal in it; only a change of x's level between flips (after a
stretched half, whose x ended higher) adds one. With ideal switches x equals
out, the pedestal is the plain charge share C_x V_prev / (C_x + C_tot) and the
ramp after it charges C_tot + C_x; adding that pedestal to a ramp of
I_c / C_tot would count C_x's charge twice.

Ceiling. Past V_ceil = vdd - V_DSsat(source) - V_switch the source leaves
saturation and the ramp stops rising. The model clamps there hard; the real
ramp bends a little below it.

The worst case of each kind, for the decision margin at duty error delta:

- normal: the longest normal half, (1/2 + delta)/f, in the steady state;
- stretched: the shortest stretched half, (1 - delta)/f, after a normal one;
- normal after stretched: a normal half after the longest stretched half,
  (1 + delta)/f, whose x ends highest and leaves the largest pedestal.

t_M with x in the model is [C_tot (V_M - v_start) + C_x (x(V_M) - x(v_start))] / I_c.

Not in the model: the switches' charge injection and gate feedthrough at each
flip (about -6 mV on the released capacitor and +2 mV on the one reset, for
those switches on 50 fF), and the quantizer's edge times.

We hold the model to a second simulation of the schematic-level ramp at tt,
27 C: an ideal I_c, C1 and C2, kit switches with the drawn primitive's end
regions, and C_par, C_x, V_floor and V_switch read from the run's operating
points. Each peak must lie within 15 % of the model, stretched over normal
within 1.8 to 2.2, and the pedestal after a stretched half within 30 % or
3 mV.

## Schmitt

The cell is the six-transistor CMOS Schmitt trigger:

    vdd - MP1 - xp - MP2 - bpsk - MN2 - xn - MN1 - vss     gates: sin
    MP3 from xp to vss, MN3 from vdd to xn                  gates: bpsk

It inverts: a rising sin pulls bpsk low when it crosses V_H, a falling sin
lets bpsk rise when it crosses V_L, and bpsk_b is in phase with sin. The four
input devices have W L >= 1 um2 each, for matching of the trip points
(Design review of the plan, R1). The pfet stack is twice as wide as the nfet
stack: at 1.0/1.0 the cell's bench measured bpsk's rise 4 ns slower than its
fall (tt_27c) and a duty error of -0.059 at sf_0c, past the 0.05 its row
allows; at 2.0/1.0 the schematic gave -0.040 to +0.038 over the corners. The
analysis leaves these delays out.

Trip points by a full DC solve. Each input stack's middle node comes from its
KCL,

    I_1(V_GS = vin, V_DS = x) = I_2(vin - x, vout - x, V_SB = x) + I_3(vout - x, vdd - x, V_SB = x),

by bisection on x (the left side rises with x, the right falls). The cell's
DC states are then the roots of g = I_MP2 - I_MN2, the current into bpsk,
which falls as v_sin rises. Written as v_sin(v_bpsk) the states form an S:
the high branch, the unstable middle branch and the low branch. A rising sin
follows the high branch until it folds, so V_H is the local maximum of
v_sin(v_bpsk) walking down from vdd and V_L the local minimum walking up from
0, each refined by a parabola through the three nearest grid points. We do not
use the textbook condition I_MN1 = I_MN3 at V_sin - V_xn = V_T(MN2): at 1.0 V
the lvt devices switch in weak and moderate inversion, where no V_T marks MN2
turning on, and bpsk sags below vdd before the fold. The fold of the full
solve is what a DC sweep of the circuit shows.

Duty error for sin = v_bias + A sin(wt), with h = (V_H - v_bias)/A and
l = (V_L - v_bias)/A: bpsk falls at wt_1 = asin(h) and rises at
wt_2 = pi - asin(l), so it is high for pi + asin(h) + asin(l) and

    delta = (asin(h) + asin(l)) / (2 pi) + (t_fall - t_rise) f

with t_fall the delay from the V_H crossing to bpsk's fall and t_rise from
the V_L crossing to its rise. A bias above the centre (V_H + V_L)/2 makes
delta negative. The least amplitude that toggles bpsk at all is
A_min = max(V_H - v_bias, v_bias - V_L); for a servo, whose bias moves with
A, it is (V_H - V_L)/2.

Input-bias schemes:

- fixed: v_bias = vdd/2.
- replica: a copy of the whole cell with sin tied to bpsk sits at g(v, v) = 0
  and drives sin through a large resistance. It follows the devices over
  corners but lands on the middle branch of the S, not on the centre; a copy
  with more than one state would latch, not bias. It draws a crowbar current.
- servo: an integrating duty servo moves the bias until delta = 0,
  asin(h) + asin(l) = -2 pi f (t_fall - t_rise); with equal delays that is
  the centre at any A. It needs an amplifier the library does not have.
- rc_servo: bpsk low-passed into sin by a large poly resistance settles at
  bpsk's mean, v_bias = vdd (1/2 + delta(v_bias)). The loop gain is finite,
  so the centre's offset from vdd/2 shrinks by 1 + vdd |d delta / d v_bias|
  only. The feedback must come from bpsk: from bpsk_b the loop would be
  positive (Design notes, Input bias).

Coupling. sin sees C_c against C_sin = sum (C_ox W L + 2 C_GO W) over the
four input gates, C_ox and the overlaps from the kit's lvt model cards. The
full oxide capacitance holds in strong inversion; in weak inversion it is
less, so the estimate errs towards more attenuation. The Miller share of MN2's
and MP2's drain overlap is left out (under 1 fF at these sizes).

## Timing window

A carrier at f is decoded without error while

    (1/2 + delta)/f + t_r  <  t_M  <  (1 - delta)/f - t_d

delta: the quantizer's duty error (the longer normal half is (1/2 + delta)/f,
the shortest stretched half (1 - delta)/f); t_r: the time a ramp gains from
its pedestal, C_tot V_ped / I_c; t_d: clinv, inverter, NOR and DFF set-up,
from the ramp's crossing of V_M to ph_tr's fall. The least t_M is lowered by
t_clinv, the clinv's own delay: on the link bench's definition a normal half
flips nothing unless its ramp passes the in-run V_M (Decision margin, below). The frequency limits are read from
the locked specification's rows f_low_mhz and f_high_mhz (and their stretch
rows), never retyped. f_low and f_high are the same inequalities solved
for f at the corner's t_M.

The window at delta = 0 and no delays is 1/f_high - 1/(2 f_low); we report how
it is spent: the spread of t_M over the corners, delta (delta/f_low +
delta/f_high), t_r and t_d, each at its worst corner.

Delays are first-order. A gate delay is C_load (vdd/2) / I_on, with I_on at
V_GS = vdd, V_DS = vdd/2; the NOR's pull-up has half that drive (two pfets in
series); the DFF set-up is taken as two gate delays. The clinv's fall is
integrated, C_out dv/dt = I_pullup(v_in, v) - I_n(v_in, v) with
v_in = V_M + slope t, from 0.1 V below V_M (out at vdd there) until out
reaches vdd/2.

Recovery. Two flips one period apart put the next trip t_M after the first
stretched half ends, so ph_tr must be high again before then (Design review
of the plan, R2):

    t_reset + t_recover + t_inv + t_NOR  <  t_M,min - slack

t_reset is the reset nfet taking the stretched peak down to V_M/2 at its
on-current; t_recover is clinv out rising from 0 to vdd/2 on its limited
pull-up.

## Bias schemes

t_M = C_tot V_M / I_c, with V_M the clinv's own trip: the input at which its
nfet, at V_DS = vdd/2, carries the limited pull-up's current. The pull-up is
the limiter (its gate from a diode of its own size at I_lim) in series with
the inverter pfet; we solve for their middle node. We compare three schemes
with the passives' drift and spread as named terms, because resistor drift
and the kit's passive spread move t_M out of the window (Design review of the
plan, R6):

    (a) beta multiplier in weak inversion, M_1 (W, L) diode and M_2 (K W, L) over R:
        V_GS1(I) - V_GS2(I, V_SB = I R) = I R,  I about n U_T ln(K) / R
    (b) V_GS-referenced, M_1 of the clinv nfet's own size over R, its drain near vdd/2:
        I = V_GS1(I) / R,  so V_M follows V_GS1 and t_M = R C_tot (V_M / V_GS1) / k
    (c) frequency-tracking, I_c = k C_s V_GS1 f_sw with M_1 of the clinv nfet's size
        at I_lim and f_sw = 2 f from clk2f:
        t_M = (C_tot / C_s) (V_M / V_GS1) / (2 k f)

In (a) and (b) I_c = k I and I_lim = I. Each scheme is calibrated at the
typical corner (tt, 27 C) to the same t_M, so their spreads compare: R for (a)
and (b), C_s for (c). Why (c) switches at 2 f and not from bpsk is in the
Design notes, section Bias scheme (c); C_s scales with the MIM corner like C.

The kit's process corners keep the passives nominal, so we also cross ss and
ff, at both temperatures, with the kit's high and low resistor and capacitor
corners.

R(T) follows the kit's resistor model as ngspice simulates it, a 20 um
segment scaled against 27 C nominal, process corner included: the process
corner's poly width moves the resistor's effective width. The resistor is
sized in whole segments of the kit's model, not by the sheet alone, which
reads res_high_po 12 to 18 % low at W = 0.35 um and would move t_M as much.

## Reference of scheme (c)

The settled loop: I_s = G V_GS1(I_1) with G = 2 f C_s / (1 - C_s / (2 (C_s +
C_h))) (C_s empties at each clk2f pulse and shares with C_h on g) and
I_1 = N_1 / N_s I_s, solved by bisection; I_c = N_c / N_s I_s, I_lim = I_1,
the OTA's tail N_t / N_s I_s, and t_M / T = C_tot V_M f / I_c.

The loop's small signal: the OTA (gm = I_tail / (2 n U_T)) integrates onto
vbias, which holds C_P and each unit's gate, C_ox W L (n - 1) / n in weak
inversion (4.6 fF for a 0.42/4 pfet at 12.7 nA in an ngspice operating
point at tt 27 C); g is a pole at (C_s + C_h) / G. K = gm g_mu N_s / (G
C_vbias) and zeta = 1 / (2 sqrt(K tau_g)). The ripple is the OTA's
I_tail tanh(v / (2 n U_T)) integrated over the half event interval in which
g's sawtooth (peak to peak V_g C_s / (C_s + C_h)) lies above its mean.

Power-up and frequency steps: an Euler run of the averaged loop in 2 ns steps,
vdd from 0 over 1 us with every node at 0 and the start-up's pull on until
I_1 reaches a share of the 11 MHz I_1 (the transistor sketch's release, as its
stacks are longer than the device fit reaches). Settled: I_c within 5 % of
the solved point for good.

The merged clk2f source is counted period by period (analysis/clk2f.py): a
normal half has one bpsk edge, a stretched half none, and a half trips when
t_M lies inside it; the reference follows the event rate as a first-order
lag. The band detector is judged by the comparator current that resolves a
flip's cusp: I = n U_T C vdd / (height duration) for 5 fF, the cusp passing
the nearer threshold by h - |e| for 2 (h - |e|) / (A omega).

## Ramp core: C_x, the cascode and the overlap

C_x of the unit array from its drawn geometry: one row of one-finger units
shares each drain between two gates, so N units have N/2 drain regions of
the primitives' MID width; their area, field edge and gate edge take the
kit's pfet junction values (cj, cjsw, cjswg with their grading and built-in
voltage at the drain's reverse bias, read from the model files), plus each
unit's gate-drain overlap, the switches' sources and the drain bar's wiring
(an estimate). A cascode's y: vcas = vdd - V_SG(diode at I_b), y = vcas +
V_SG(cascode at I_c) less its DIBL term; the ceiling is where the cascode
leaves saturation. With the overlap, while the reset holds out at 0, x
drains through the switch and y through the cascode, solved by backward
Euler on the fitted devices; the pedestal is the excess over their rest
levels left at release, over C_tot. In the window each half ramps t_ov less:
the least t_ov on the low side and for the pedestal, the greatest on the high
side.

## Decision margin

The margin is the link bench's own figure, and one function computes it for
both (protocol.decision_margin): the least of V_M less every normal peak and
every stretched peak less V_M, with V_M the in-run level, the ramp's value
when its clinv's output falls through vdd/2 (protocol.in_run_v_m, the median
over a run). The analysis predicts that level as the DC trip plus the ramp's
slope times the clinv's delay from the DC trip to its output at vdd/2 (the
integrated fall of the timing window), V_M(DC) + (I_c / C_tot) t_clinv, and
prints the DC trip beside it. The normal peak is the one after a stretched
half, pedestal included.

## The hold

The hold ramp is n_h source units (I_c / N_c each) into C_hold (MIM units
plus its clinv's gates, the reset's junction and wiring, an estimate),
emptied at every clk2f pulse. While the block decodes the longest time
between pulses is the larger of a normal half, (1/2 + |delta|) T, and a
stretched half's start to its ph_tr fall, t_M + t_d; its peak is I_h times
that over C_hold. After the carrier's loss the last bpsk edge's ramp trips at
t_M + t_d, its ph_tr fall is the last pulse, and the hold trips
t_hold = C_hold V_M / I_h later. The relaxation without a carrier has halves
tau ln((vdd - V_L)/(vdd - V_H)) (sin rising through the servo from V_L to
V_H) and tau ln(V_H / V_L) (falling), tau = R_servo (C_c + C_sin). The pick's
bounds: the peak at least 60 mV (the locked margin) under V_M, a trip within
1 us of the loss (half the 2 us after which no ph_tr fall may come), and
t_hold under half the shortest relaxation half, at every corner and 11 to
21 MHz with the reference's I_c and t_M at f.

## Range, area and the run count

f_low and f_high per corner: the window margin at f (t_M from the reference
at f, delta of 16 MHz, t_r and t_d recomputed at f), halved 12 times between
16 MHz and the scan's ends, 5 and 40 MHz; an edge past an end is printed as
past it. The same at ss and ff crossed with the capacitor corners.

The area is an estimate: the generators draw each part at the committed
sizes (the cells, C1 and C2's array, a row of the source units, a MIM unit
of the reference, C_c in MIM squares of at most 30 um, the servo's
res_xhigh_po in 20 um segments, a 0.42/0.35 pfet for each other device) and
the block is their boxes' sum times 1.5 for wiring, wells and taps.

The cells configuration's run count is a table of benches, each with its
runs, microseconds a run and carrier frequency; a run's periods round up.
Today's benches are read from their decks; the plan's are the benches the
front end, the clk2f source, the reference and the hold need.

## Power

The budget at tt 27 C, ff 100 C and fs 100 C, by part, each against its target:

- ramp: vdd I_c while the ramp stays below its ceiling;
- reference of scheme (c): vdd (I_1 + I_s + I_lim + 2 I_tail), at the solved point;
- clk2f source and the hold: switching of C_ox W L of each gate its nets
  drive, each input edge running its chain once and each event charging the
  pulse's load once (bpsk 2 - p edges, ph_tr 2 p, 2 events a period;
  p = 0.5), the pulse's load with the hold's reset and its latch's clock;
  the hold ramp's vdd n_h I_c / N_c;
- clinvs: vdd I_lim for the time each input is above V_M, from its trip to
  its reset: in stretched halves (T - t_M), on half the bits;
- switching: C_net vdd^2 f_net for each toggling net, bpsk and bpsk_b at the
  carrier and, per transition, j_1 or j_2, ph_tr and the DFF clock (estimated
  as four nets of a gate and wiring);
- Schmitt: its switching, and a crowbar current taken as the on-current of its
  input stack at the centre for 10 % of the period (an estimate).

With the I_c source at four times its width, the planted fault of Design
review of the plan, R4, the ramp clips at its ceiling, where the source
leaves saturation. The charge of a ramp is then C_tot min(I_c t_h / C_tot,
V_ceil). Half-cycle slots are T/2 long, and on random data a flip in half
the bits merges two slots into one stretched ramp of T: a quarter of the
slots, so 2 f (1 - 1/4) ramps a second. Every half-cycle trips, each clinv
holds I_lim for T/2 - t_M of each of its halves, and j_1, j_2, ph_tr and the
DFF clock toggle at 2 f. The power goal is the prediction plus 25 %.

## Passives

Every kit value is read from the kit's model files and evaluated, never
retyped. A corner parameter written `{A+corner_factor*B}` is A + B
(corner_factor is 1 in the corner libraries). The MIM is
C = ca (W + dw) (L + dw), with dw converted to um as the model's
wc = w + dw*1e6 does. C_ox = epsrox eps0 / toxe from the first bin of each
lvt model card.

A resistor as the kit builds it is the sum of its subcircuit's resistor
lines, heads and body in series. A line given by its model's rsh times l/w
takes the model's tc1, tc2 and tnom; a line with its own `r = {...}` takes
none, as ngspice gives it none. Hazard: so res_xhigh_po, whose lines all
carry their own r, has no temperature coefficient in simulation, although its
model card writes tc1 = -2.47e-3/K (an open row of the pending list). Monte
Carlo terms are zero at a corner, and the voltage terms of res_xhigh_po's
body are taken at zero volts: a bias resistor carries a few hundred mV. We
hold this to the kit's device in ngspice within 1 %. The primitives' sheet
figure (rsh L / W at the drawn width, no heads) is lower than the model's.

## Pick

The pick follows the rules of the Design notes, section Sizing pick:

1. The Schmitt's trip points and delta at every corner and input-bias scheme,
   at 400 mV at vin through C_c onto C_sin.
2. The input bias: fixed or rc_servo, whichever has the least worst |delta|;
   neither draws a static current.
3. Every candidate of I_lim and clinv pfet width. For each, N_1 sets I_1 = I_lim
   at tt 27 C and N_c / N_s centres t_M / T on 0.70 (half-way between the
   least and greatest over the corners at 16 MHz), N_c >= 50 so that one unit
   moves t_M by at most 2 %. The window margin at each carrier frequency f
   takes t_M = (t_M / T) / f against the window of f alone, with delta, t_r
   and t_d of 16 MHz. Of the candidates with recovery left at every corner, a
   least margin of 3 ns over 14 to 18 MHz and a positive one at 11 and 21 MHz,
   we keep the one whose reference draws least at tt 27 C; with none, the
   greatest margin.
   Each candidate's margins are taken with every t_M scaled by s, the scale
   at which, lo and hi of every corner at 16 MHz held, min(s t_M - lo) =
   min(hi - s t_M) over the corners (by halving; s at least 0.60 / 0.70).
   The chosen one is re-centred: the target becomes 0.70 s, the mirror is
   sized again, and this is done twice, since t_r, t_d and t_clinv follow
   the slope.
4. The loop filter (N_t, C_h, C_P) over a grid: of those with zeta >= 0.5 and
   ripple <= 1 % at every corner and 11 to 21 MHz, the least worst settling.
5. The hold (n_h, C_hold) over a grid: the fewest source units, then the
   fewest MIM units, that meet its three bounds (The hold, above).

Within each corner the ramp's switch levels are read at out = the normal
peak (V_floor) and near the top (V_switch), the ceiling takes the source's
V_DSsat at its mirror units, and t_r is the stretched pedestal's.

Hazard: C_par, C_x and the wiring of the logic nets are estimates until
extraction, and a layout sized before extraction sits off-centre (Design
review of the plan, R5). C_par on out_1 and out_2 is the clinv's gates, the
switch junctions and wiring; the committed extracted capacitances replace
the estimates after the first layout.

The least amplitude at a corner is the least peak at vin, on a 10 mV grid
down from 1 V, at which bpsk toggles and t_M stays in the window at f, with
delta from the chosen input bias at that amplitude.
