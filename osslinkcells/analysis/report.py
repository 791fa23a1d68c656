from __future__ import annotations

import subprocess
from pathlib import Path

from . import fit, power, reference, window

ROOT = Path(__file__).resolve().parents[2]


def commit() -> str:
    """The commit the analysis ran on, with '+changes' when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # Tracked files only: an untracked file is in no commit and imported by nothing here.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "osslinkcells", "design"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" +changes" if dirty else "")


def fit_quality() -> str:
    """The worst rms and max log error per model of the committed device fit."""
    import csv
    import io
    text = fit.TABLE.read_text().partition("\n")[2]
    worst: dict[str, tuple[float, float]] = {}
    for row in csv.DictReader(io.StringIO(text)):
        rms, top = float(row["rms_ln_err"]), float(row["max_ln_err"])
        old = worst.get(row["model"], (0.0, 0.0))
        worst[row["model"]] = (max(old[0], rms), max(old[1], top))
    return "; ".join(f"{model}: worst rms {rms:.2f}, worst max {top:.2f}" for model, (rms, top) in sorted(worst.items()))


def ns(x: float) -> str:
    return f"{x * 1e9:.1f}"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(row) + " |" for row in rows]
    return out


def pct(x: float) -> str:
    return f"{x * 100:.2f}"


def write(path: Path, pick_, found: dict, generator: str) -> None:
    """Write the hand analysis report; its first line names the generator."""
    rows = pick_.rows
    d = pick_.design
    loop = pick_.loop
    ref = found["reference"]
    budgets = found["budgets"]
    budget = next(iter(budgets.values()))
    amplitudes = found["amplitudes"]
    f_lo, f_hi = window.range_limits()
    run = f"`python3 -m osslinkcells.analysis.pick` (`make analysis`) at commit {commit()}"
    lines = [f"<!-- {generator.lstrip('# ')}; do not edit -->", "# Hand analysis", "",
             f"Every figure on this page comes from one run: {run}, except the",
             "second simulations, whose runs their section names. Devices are the",
             "fitted EKV equation of design/device_fit.csv (ngspice DC runs of the kit's",
             "models); passives are read from the kit's model files. Corners are the",
             "block's eleven at 1.0 V; f = 16 MHz and 400 mV peak at vin unless a table",
             "says otherwise. C_par and C_x are estimates until the first extraction",
             f"(C_par = {d.c_par * 1e15:.2f} fF; Design review of the plan, R5).", ""]

    # ---------------------------------------------------------------- scheme
    lines += ["## Bias scheme", "",
              "t_M = C_tot V_M / I_c under each scheme, each calibrated to the same t_M at",
              "tt 27 C, (c) here with an ideal 2f clock. Spread = (greatest - least) / (greatest + least).", ""]
    body = []
    for name, got in found["schemes"].items():
        plain = [p.t_m for p in got["plain"]]
        crossed = [p.t_m for p in got["crossed"]]
        lo, hi = min(plain), max(plain)
        body.append([f"({name})", ns(lo), ns(hi), f"{(hi - lo) / (hi + lo) * 100:.1f} %",
                     ns(min(crossed)), ns(max(crossed)),
                     f"{(max(crossed) - min(crossed)) / (max(crossed) + min(crossed)) * 100:.1f} %"])
    lines += table(["scheme", "least t_M (ns), 11 corners", "greatest", "spread", "least, ss/ff x R,C corners",
                    "greatest", "spread"], body)
    window_share = (1 / f_hi - 0.5 / f_lo)
    lines += ["", f"The window at delta = 0 is {ns(window_share)} ns wide (+-{window_share / (1 / f_hi + 0.5 / f_lo) * 100:.0f} %"
              " about its centre). Scheme (b) moves with R C and leaves the window at the kit's resistor",
              "and capacitor corners; scheme (c) holds t_M at a fixed fraction of the period, since C_tot and",
              "C_s are units of one MIM and V_M follows V_GS(M_1). Chosen: scheme (c).", ""]

    # ---------------------------------------------------------------- clk2f
    lines += ["## clk2f source", "",
              "Two candidates. A band detector: two comparators on sin with thresholds at the Schmitt's own",
              "trip points; a flip's cusp reaches sin's bias and turns back, so it passes the nearer threshold",
              "by h - |e| for 2 (h - |e|) / (A omega). A weak-inversion comparator that moves 5 fF by vdd/2 on",
              "that triangle needs I >= n U_T C vdd / (height * duration). The worst case over 400 mV and",
              "1.0 V peak at vin and 11, 16 and 21 MHz, per corner:", ""]
    body = [[b["corner"], f"{b['h'] * 1e3:.0f}", f"{b['error'] * 1e3:+.0f}", f"{b['amplitude'] * 1e3:.0f}",
             f"{b['f'] / 1e6:.0f}", f"{b['height'] * 1e3:.0f}", f"{b['duration'] * 1e9:.2f}",
             "none" if b["current"] == float("inf") else f"{b['current'] * 1e6:.2f}",
             "n/a" if b["current"] == float("inf") else f"{2 * b['current'] * 1e6:.2f}"] for b in found["band"]]
    lines += table(["corner", "h (mV)", "centre error (mV)", "at vin (mV)", "f (MHz)", "overdrive (mV)",
                    "duration (ns)", "comparator (uA)", "two comparators (uW)"], body)
    worst_band = max(found["band"], key=lambda b: b["current"])
    merged = found["merged"]
    lines += ["", f"Worst: {worst_band['corner']}, where two comparators alone need "
              + ("more than any bias: the cusp does not pass the threshold" if worst_band["current"] == float("inf")
                 else f"{2 * worst_band['current'] * 1e6:.1f} uW") + ", against 2.0 uW for the detector, clk2f and the hold.",
              "",
              "The merged source: a pulse at each bpsk edge and at each fall of ph_tr. While T/2 < t_M < T a",
              "normal half has one bpsk edge and a stretched half (a flip) has none but trips once, so every",
              "period holds exactly 2 events on any data. Outside that window the event rate depends on the",
              f"flip density p, and the reference settles at t_M / T = {merged['target']:.3f} * 2 / events"
              " (t_M / T the mirror centres, Reference):", ""]
    body = [[r["data"], f"{r['p']:.1f}", f"{r['window']:.2f}", f"{r['stuck_x']:.2f}", "yes" if r["stuck_holds"] else "no",
             f"{r['runaway_x']:.2f}", "yes" if r["runaway_holds"] else "no"] for r in merged["rows"]]
    lines += table(["data", "p", "events a period in the window", "t_M / T if t_M > T", "stuck state holds",
                    "t_M / T if t_M < T/2", "runaway holds"], body)
    acq = merged["acquisition"]

    from .pick import ACQUIRE_PERIODS

    def periods(v):
        return f"never (in {ACQUIRE_PERIODS} periods)" if v is None else f"{v} periods"
    lines += ["", f"- The stuck state holds for p > {merged['stuck_density']:.2f}; a run of equal bits or the PRBS leaves it.",
              f"- The runaway holds for p < {merged['stuck_density']:.2f}, so the reference must start from zero current"
              f" and approach from below; an overshoot of {(merged['target'] / 0.5 - 1) * 100:.0f} % or more at power-up"
              " would enter it.",
              f"- From I_c = 0 (a first-order lag of {merged['tau_periods']:.0f} periods, the slowest corner's settling over 3):"
              f" locked after {periods(acq['equal'])} on equal bits; on the alternating preamble {periods(acq['alternating'])}.",
              "",
              f"Chosen: the merged source. It needs no comparator: its power is switching only, "
              f"{budget[2].power * 1e6:.2f} uW at the budget's data (p = 0.5) and "
              f"{found['clk2f_power_alternating'] * 1e6:.2f} uW on alternating data at tt 27 C. Its hazard is",
              "the stuck state: from power-up it needs a preamble of equal bits (a carrier without flips); the",
              "stimulus's preamble of alternating bits holds it (osslinkcells:bench:preamble on signoff/pending).", ""]

    # ---------------------------------------------------------------- reference
    lines += ["## Reference", "",
              f"I_s = 2 f C_s V_GS(M_1) / (1 - C_s / (2 (C_s + C_h))), I_c = N_c / N_s I_s, I_1 = N_1 / N_s I_s"
              f" = I_lim. N_1 = {loop.n_1}, N_s = {loop.n_s}, N_c = {loop.n_c}; C_s = {loop.c_s_units},"
              f" C_h = {loop.c_h_units} and C_P = {loop.c_p_units} MIM units of {loop.c_unit[0]:g} x {loop.c_unit[1]:g} um;"
              f" M_1 {loop.m1.w:g}/{loop.m1.l:g}, the clinv nfet's size. N_c / N_s centres t_M / T on"
              f" {pick_.target:.3f} over the corners, half-way between the window's sides at 16 MHz (Design notes,"
              " Sizing pick, rule 4).", ""]
    body = [[r["corner"], f"{r['v_gs1']:.3f}", f"{r['v_m']:.3f}", f"{r['v_m_over_v_gs']:.3f}", f"{r['i_s'] * 1e9:.0f}",
             f"{r['i_1'] * 1e9:.0f}", f"{r['i_tail'] * 1e9:.0f}", f"{r['i_c'] * 1e9:.0f}", f"{r['ratio']:.3f}"]
            for r in ref["loop"]]
    lines += table(["corner", "V_GS(M_1) (V)", "V_M (V)", "V_M / V_GS", "I_s (nA)", "I_1 = I_lim (nA)",
                    "OTA tail (nA)", "I_c (nA)", "t_M / T"], body)
    lines += ["", "t_M / T at each carrier frequency:", ""]
    body = [[name] + [f"{x:.3f}" for x in values] for name, values in ref["ratios"].items()]
    from .pick import FREQUENCIES
    lines += table(["corner"] + [f"{f / 1e6:g} MHz" for f in FREQUENCIES], body)
    all_ratios = [x for values in ref["ratios"].values() for x in values]
    lines += ["", "The window margin at each carrier frequency (t_M from t_M / T; delta, t_r and t_d of 16 MHz), ns:", ""]
    body = [[name] + [f"{m * 1e9:.2f}" for m in values] for name, values in ref["margins"].items()]
    lines += table(["corner"] + [f"{f / 1e6:g} MHz" for f in FREQUENCIES], body)
    lines += ["", f"Over the eleven corners and 11 to 21 MHz t_M / T lies in {min(all_ratios):.3f} to {max(all_ratios):.3f}.",
              "The loop holds no resistor, so the resistor corners do not move it; ss and ff crossed with the",
              "capacitor corners, 11 to 21 MHz:", ""]
    lines += table(["corner", "capacitor corner", "least t_M / T", "greatest"],
                   [[c, cap, f"{lo:.3f}", f"{hi:.3f}"] for c, cap, lo, hi in ref["crossed"]])
    lines += ["", f"One unit of N_c moves t_M by {pct(ref['mirror_step'])} % (N_c = {loop.n_c}).", ""]

    lines += ["### Loop filter", "",
              "The OTA (its tail N_t units' current) integrates V_g - V_GS(M_1) onto vbias, which holds C_P and",
              "the gates of every unit (C_ox W L (n - 1) / n each in weak inversion); g is a pole at",
              "(C_s + C_h) / G. zeta is the two-pole loop's damping, the ripple the OTA's tanh integral of g's",
              "sawtooth over half an event interval, the settling an averaged large-signal run from every node",
              f"at 0 with a 1 us supply ramp (the start-up lets go at {reference.RELEASE:g} of I_1 at"
              f" {reference.F_RELEASE / 1e6:g} MHz). Candidates, worst over the corners and 11 to 21 MHz:", ""]
    body = [[str(n_t), str(c_h), str(c_p), f"{zeta:.2f}", pct(ripple),
             "not run" if settle is None else ("no" if settle == float("inf") else f"{settle * 1e6:.2f}")]
            for n_t, c_h, c_p, zeta, ripple, settle in pick_.loops_tried]
    lines += table(["N_t (units)", "C_h (units)", "C_P (units)", "least zeta", "greatest ripple (%)",
                    "worst settling (us)"], body)
    lines += ["", "At the chosen loop, per corner (zeta and ripple worst over 11 to 21 MHz, settling at 16 MHz):", ""]
    body = [[r["corner"], f"{r['zeta']:.2f}", pct(r["ripple"]), f"{r['tau_g'] * 1e9:.0f}", f"{r['settle'] * 1e6:.2f}",
             f"{r['overshoot'] * 100:.1f}"] for r in ref["loop"]]
    lines += table(["corner", "zeta", "ripple (%)", "tau_g (ns)", "settling (us)", "overshoot (%)"], body)
    step = ref["step"]
    lines += ["", f"A step from 16 to 18 MHz at tt 27 C settles in {step.t_settle * 1e6:.2f} us.", ""]

    # ---------------------------------------------------------------- input bias
    lines += ["## Input bias and delta", "",
              "bpsk's duty error delta at 400 mV at vin (C_c = 1 pF) per corner and input-bias scheme.",
              "The Schmitt inverts, so a servo must take bpsk (not bpsk_b) back into sin.", ""]
    names = ["fixed", "replica", "servo", "rc_servo"]
    body = [[corner] + [f"{row[n].delta:+.4f}" for n in names] + [f"{row['fixed'].v_h:.3f}", f"{row['fixed'].v_l:.3f}"]
            for corner, row in found["deltas"].items()]
    lines += table(["corner"] + names + ["V_H (V)", "V_L (V)"], body)
    lines += ["", f"Chosen: {pick_.input_bias} (least worst |delta| of the schemes that draw no static current;",
              "the integrating servo would give delta = 0 but needs an amplifier not built).", "",
              "The table above leaves the Schmitt's delays out. With them, from a periodic transient of bpsk",
              "(C dv/dt = the six devices' net current, internal nodes quasi-static, sin = v_bias + A sin(wt), v_bias",
              "bpsk's mean under the servo), bpsk loaded as in the block (the Schmitt's own overlaps and gates,",
              "the steering switch and reset, the inverter to bpsk_b, the clk2f source's edge inverter, wiring):", ""]
    body = [[name, f"{d.delta:+.4f}", f"{d.t_rise * 1e9:.2f}", f"{d.t_fall * 1e9:.2f}", f"{d.v_bias:.3f}"]
            for name, d in found["delays"].items()]
    lines += table(["corner", "delta", "t_rise (ns)", "t_fall (ns)", "sin's bias (V)"], body)
    lines += ["", "The window below takes this delta.", ""]

    # ---------------------------------------------------------------- window
    lines += ["## Window per corner", "",
              f"Scheme (c), I_lim = {d.i_ref * 1e9:.0f} nA at tt 27 C, clinv pfet {d.wp:g} um wide,"
              f" I_c = {pick_.n_c}/{pick_.n_s} I_s, C = {d.c_units} MIM units of {d.c_unit_w:g} x {d.c_unit_l:g} um.",
              "At 16 MHz: lo = (1/2 + delta)/f + t_r and hi = (1 - delta)/f - t_d; margin = min(t_M - lo, hi - t_M)."
              " t_M follows the period, so each frequency has its window (Reference, above).", ""]
    body = [[r.corner, f"{r.v_m:.3f}", f"{r.i_c * 1e6:.3f}", f"{r.c_tot * 1e15:.1f}", ns(r.t_m), f"{r.delta:+.3f}",
             f"{r.t_r * 1e9:.2f}", ns(r.t_d), ns(r.lo), ns(r.hi), f"{r.margin * 1e9:.2f}",
             ns(r.recovery), ns(r.recovery_left)] for r in rows]
    lines += table(["corner", "V_M, DC trip (V)", "I_c (uA)", "C_tot (fF)", "t_M (ns)", "delta", "t_r (ns)", "t_d (ns)",
                    "lo (ns)", "hi (ns)", "margin (ns)", "recovery (ns)", "recovery left (ns)"], body)
    worst_m = min(rows, key=lambda r: r.margin)
    shares = window.shares(16e6, 16e6, [r.t_m for r in rows], max(abs(r.delta) for r in rows),
                           max(r.t_r for r in rows), max(r.t_d for r in rows))
    lines += ["", f"Shares of the {ns(shares.window)} ns window at 16 MHz (worst values over the corners): t_M spread"
              f" {ns(shares.spread)} ns, delta {ns(shares.delta)} ns, t_r {shares.t_r * 1e9:.2f} ns, t_d {ns(shares.t_d)} ns;"
              f" left {ns(shares.left)} ns. The tightest share is {shares.tightest()}. Worst corner: {worst_m.corner},"
              f" margin {worst_m.margin * 1e9:.2f} ns.", "",
              "recovery = t_reset + t_recover + t_inv + t_NOR; recovery left = t_M,min - 5 ns slack - recovery.",
              "Candidates of I_lim and the clinv pfet (worst over the corners; each judged with every t_M scaled as",
              "Sizing pick rule 4 would centre it):", ""]
    lines += table(["I_lim (nA)", "clinv pfet W (um)", "least margin, 14 to 18 MHz (ns)", "at 11 and 21 MHz (ns)",
                    "recovery left (ns)", "reference power at tt 27 C (uW)"],
                   [[f"{i * 1e9:.0f}", f"{wp:g}", f"{m * 1e9:.2f}", f"{e * 1e9:.2f}", ns(left), f"{p * 1e6:.3f}"]
                    for i, wp, m, e, left, p in pick_.tried])
    lines += ["", "Taken: of the candidates with recovery left, a least margin of at least 3 ns over 14 to 18 MHz",
              "and a positive one at 11 and 21 MHz, the one whose reference draws least (Design notes, Sizing pick)."]
    lines += [""]

    # ---------------------------------------------------------------- decision margin
    lines += ["## Decision margin", "",
              "On the link bench's definition (one function, read by the bench's post script and by this",
              "analysis): V_M is the ramp's level when its clinv's output crosses vdd/2, V_M(DC) + (I_c / C_tot) t_clinv,",
              "with t_clinv the clinv's delay from the ramp's crossing of its DC trip; the margin is the least of",
              "V_M less the peak of a normal half (after a stretched one, pedestal included) and the stretched peak",
              "less V_M. The DC trip stands beside it. 16 MHz, 400 mV, no mismatch.", ""]
    body = [[r.corner, f"{r.v_m * 1e3:.0f}", f"{r.t_clinv * 1e9:.2f}", f"{r.v_m_run * 1e3:.0f}",
             f"{r.normal_peak * 1e3:.0f}", f"{r.after_stretched_peak * 1e3:.0f}", f"{r.stretched_peak * 1e3:.0f}",
             f"{r.v_ceil * 1e3:.0f}", f"{r.margin_v * 1e3:.0f}"] for r in rows]
    lines += table(["corner", "DC trip (mV)", "t_clinv (ns)", "V_M in the run (mV)", "normal peak (mV)",
                    "normal after stretched (mV)", "stretched peak (mV)", "ceiling (mV)", "margin (mV)"], body)
    lines += [""]
    if "pedestal" in found:
        lines += found["pedestal_lines"]
    lines += hold_section(found)

    # ---------------------------------------------------------------- amplitude
    lines += ["## Least amplitude at 16 MHz", ""]
    lines += table(["corner", "predicted least peak at vin (mV)"],
                   [[c, f"{a * 1e3:.0f}"] for c, a in amplitudes.items()])
    lines += [""]

    # ---------------------------------------------------------------- power
    corners_p = list(budgets)
    lines += ["## Power at 16 MHz", ""]
    body = []
    for k, part in enumerate(budget):
        body.append([part.name] + [f"{budgets[c][k].power * 1e6:.3f}" for c in corners_p]
                    + [f"{part.target * 1e6:.1f}" if part.target else ""])
    body.append(["whole block"] + [f"{power.total(budgets[c]) * 1e6:.2f}" for c in corners_p] + ["5.8"])
    lines += table(["part"] + [f"{c} (uW)" for c in corners_p] + ["target (uW)"], body)
    over = power.over_target(budget)
    if over:
        lines += ["", "Over target at tt 27 C: " + "; ".join(f"{p.name} by {(p.power - p.target) * 1e6:.2f} uW" for p in over) + "."]
    faulted = found["faulted"]
    lines += ["", f"With the I_c source at four times its width (the planted fault of Design review of the plan, R4): "
              f"{power.total(faulted) * 1e6:.2f} uW at tt 27 C, {(power.total(faulted) - power.total(budget)) * 1e6:.2f} uW more,"
              f" ramp clipping included; the power goal is set at the prediction plus 25 %:"
              f" {power.total(budget) * 1.25 * 1e6:.2f} uW.", ""]

    lines += area_section(found)

    # ---------------------------------------------------------------- CI count
    count, total = found["periods"]
    _, total_now = found["periods_now"]
    lines += ["## Carrier periods of the cells configuration", "",
              f"Today's cells configuration simulates {total_now} carrier periods. The plan for it once the front end,",
              "the clk2f source, the reference and the hold are in: each bench starts from the settled level the",
              "analysis predicts where it can (sin's bias, vbias), patterns run back to back in one transient, and",
              "the front end's delta bench, with the servo cell in place of the schmitt bench's ideal resistor and",
              "the same bound, takes over the schmitt bench's 41 us duty transient (the trip points' 1 ms triangle",
              "stays: it holds no carrier). A run without a carrier counts its time at 16 MHz. Transients are the runs.", ""]
    lines += table(["bench", "runs", "carrier periods"], [[name or "", str(runs), str(n)] for name, runs, n in count])
    lines += ["", f"Total {sum(runs for _, runs, _ in count)} transients and {total} carrier periods against 20,000.", ""]

    # ---------------------------------------------------------------- second simulations
    lines += second_section(found["second"])

    # ---------------------------------------------------------------- verdicts
    from .pick import FREQUENCIES as freqs

    def least_margin(f):
        return min(values[freqs.index(f)] for values in ref["margins"].values())
    worst_amp = max(amplitudes.values())
    tt = rows[0]
    from .pick import AREA_ROUTING, RANGE_CEILING, RANGE_FLOOR
    area = sum(a for _, _, a in found["area"]) * AREA_ROUTING
    edges = found["edges"]
    lows = [lo for lo, _ in edges.values()]
    highs = [hi for _, hi in edges.values()]
    worst_low = "all below the scan's floor" if all(x is None for x in lows) else \
        f"{max(x for x in lows if x is not None) / 1e6:.1f} MHz at worst"
    worst_high = "all above the scan's ceiling" if all(x is None for x in highs) else \
        f"{min(x for x in highs if x is not None) / 1e6:.1f} MHz at worst"
    total_tt = power.total(budget)
    hold_rows_ = found["hold"]["rows"]
    lines += ["## What the analysis predicts for each row", "",
              "Scheme (c), every locked row and stretch row; no mismatch (margin_mv's 40 seeds are not predicted).", ""]
    verdicts = [
        ["bit_errors = 0 (every corner, 16 MHz, 400 mV)",
         "met" if min(r.margin for r in rows) > 0 and min(r.margin_v for r in rows) > 0 else
         "not met at " + ", ".join(r.corner for r in rows if r.margin <= 0 or r.margin_v <= 0),
         f"least window margin {min(r.margin for r in rows) * 1e9:.2f} ns ({worst_m.corner}); least decision margin"
         f" {min(r.margin_v for r in rows) * 1e3:.0f} mV ({min(rows, key=lambda r: r.margin_v).corner}: a stretched ramp"
         " that stops under V_M never trips); the hold's peak at least"
         f" {min(r.margin for r in hold_rows_) * 1e3:.0f} mV under V_M"],
        ["f_low_mhz <= 14 (every corner)", "met" if least_margin(14e6) > 0 else "not met",
         f"window margin at 14 MHz at least {least_margin(14e6) * 1e9:.2f} ns; the edge {worst_low}"],
        ["f_high_mhz >= 18 (every corner)", "met" if least_margin(18e6) > 0 else "not met",
         f"window margin at 18 MHz at least {least_margin(18e6) * 1e9:.2f} ns; the edge {worst_high}"],
        ["min_amplitude_mv <= 400 (every corner)", "met" if worst_amp <= 0.4 else "not met",
         f"greatest least amplitude {worst_amp * 1e3:.0f} mV"],
        ["margin_mv >= 60 (tt 27 C, 40 mismatch seeds)", "met without mismatch" if tt.margin_v >= 0.06 else "not met",
         f"{tt.margin_v * 1e3:.0f} mV at tt 27 C without mismatch (V_M in the run {tt.v_m_run * 1e3:.0f} mV, DC trip"
         f" {tt.v_m * 1e3:.0f} mV)"],
        ["power_uw <= 10 (tt 27 C)", "met" if total_tt <= 10e-6 else "not met", f"{total_tt * 1e6:.2f} uW"],
        ["area_um2 <= 10,000", "met (estimate)" if area <= 10_000 else "not met (estimate)", f"{area:.0f} um2 (Area)"],
        ["stretch: f_low <= 11, f_high >= 21 (every corner)", "met" if min(least_margin(11e6), least_margin(21e6)) > 0 else "not met",
         f"least window margin {least_margin(11e6) * 1e9:.2f} ns at 11 MHz, {least_margin(21e6) * 1e9:.2f} ns at 21 MHz"],
        ["margin_mv_corners >= 60 (every corner, no mismatch)", "met" if min(r.margin_v for r in rows) >= 0.06 else "not met",
         f"least {min(r.margin_v for r in rows) * 1e3:.0f} mV ({min(rows, key=lambda r: r.margin_v).corner})"],
        ["stretch: power <= 2 uW", "met" if total_tt <= 2e-6 else f"not met by {(total_tt - 2e-6) * 1e6:.2f} uW",
         f"{total_tt * 1e6:.2f} uW at tt 27 C"],
    ]
    lines += table(["row", "prediction", "numbers"], verdicts)
    lines += ["", "Per corner (16 MHz and 400 mV where the row says nothing else). f_low and f_high: the window"
              f" searched from 16 MHz down to {RANGE_FLOOR / 1e6:g} MHz and up to {RANGE_CEILING / 1e6:g} MHz, t_M from the"
              " reference at f, delta of 16 MHz, t_r and t_d recomputed at f; t_M, the clinv's delay and its recovery"
              " all follow the period, so only the gates' fixed delays close the window.", ""]
    body = []
    for r in rows:
        lo, hi = edges[r.corner]
        m = ref["margins"][r.corner]
        hold_least = min(h.margin for h in hold_rows_ if h.corner == r.corner)
        body.append([r.corner, f"{r.margin * 1e9:.2f}", mhz_edge(lo, RANGE_FLOOR, False), mhz_edge(hi, RANGE_CEILING, True),
                     f"{amplitudes[r.corner] * 1e3:.0f}", f"{r.margin_v * 1e3:.0f}",
                     f"{m[freqs.index(11e6)] * 1e9:.2f}", f"{m[freqs.index(21e6)] * 1e9:.2f}", f"{hold_least * 1e3:.0f}"])
    lines += table(["corner", "window margin (ns)", "f_low (MHz)", "f_high (MHz)", "least amplitude (mV)",
                    "decision margin (mV)", "window margin at 11 MHz (ns)", "at 21 MHz (ns)", "hold: V_M - peak (mV)"], body)
    lines += ["", "At ss and ff crossed with the kit's capacitor corners (the loop holds no resistor; the resistor"
              " corners move only the servo's time constant, which sets no window figure):", ""]
    crossed = {(c, cap): (lo, hi) for c, cap, lo, hi in ref["crossed"]}
    body = [[f"{name}, capacitor {cap}", f"{crossed[(name, cap)][0]:.3f} to {crossed[(name, cap)][1]:.3f}",
             mhz_edge(lo, RANGE_FLOOR, False), mhz_edge(hi, RANGE_CEILING, True)]
            for name, cap, lo, hi in found["edges_crossed"]]
    lines += table(["corner", "t_M / T, 11 to 21 MHz", "f_low (MHz)", "f_high (MHz)"], body)
    lines += [""]

    # ---------------------------------------------------------------- limits of the analysis
    lines += ["## Limits of this analysis", "",
              f"- The device fit: {fit_quality()} (|ln(I_fit/I_sim)| over V_GS 0.2 to 1.0 V at V_SB = 0).",
              "  The equation's one slope factor also sets the body effect, which it overstates for the",
              "  nfet (about 90 mV of shift at V_SB = 0.3 V where the kit gives about 55 mV).",
              "- The kit's sf corner makes nfet_01v8_lvt faster and pfet_01v8_lvt slower (and fs the",
              "  reverse), against its own header's words; the corner names here are the kit's.",
              "  It also puts the switch's floor on x about 130 mV high at tt 27 C against the kit (the pfet's",
              "  body effect at V_SB of 0.35 to 0.5 V), and with it the pedestal's share above the floor.",
              "- Capacitances on out_1, out_2, x and the logic nets are estimates until extraction; the",
              "  delays t_d and the recovery are first-order (C V / I) figures; the DFF set-up is taken",
              "  as two gate delays. Mismatch is not in the analysis: margin_mv's 40 seeds are not predicted.",
              "- delta with the Schmitt's delays is solved at 16 MHz and 400 mV; the range edges and the least",
              "  amplitude take that delta (the least amplitude the servo's delta without delays). The model's",
              "  single rise and fall delays run 0.5 to 1.4 ns short of the schmitt bench (quasi-static",
              "  internal nodes); their difference, which sets delta, holds.",
              "- The in-run V_M integrates the clinv's fall on the fitted devices: within 5 mV of an ngspice",
              "  ramp at tt 27 C, 25 mV under it at ff 100 C (its inverter pfet at small V_SD, not verified).",
              "- The reference's settling is an averaged model (the OTA a tanh, the switched C_s a conductance);",
              "  the clk2f source's power counts C_ox W L of each gate it drives, with no crowbar current.",
              "- The Schmitt inverts (bpsk is high while sin is low), so the low-pass servo takes bpsk, not",
              "  bpsk_b, back into sin; from bpsk_b the loop would be positive (Design notes, Input bias).",
              ""]
    path.write_text("\n".join(lines))


def mhz_edge(value, end: float, above: bool) -> str:
    """An edge in MHz, or the scan's end it passes ("> 40", "< 5")."""
    if value is None:
        return f"{'>' if above else '<'} {end / 1e6:g}"
    return f"{value / 1e6:.1f}"


def hold_section(found: dict) -> list[str]:
    """The hold: its sizes, candidates, per-corner peak in normal operation and trip after the loss."""
    from . import hold as hold_model
    from .pick import HOLD_LOSS_MAX, MARGIN_LOCKED, R_SERVO
    got = found["hold"]
    unit, rows = got["unit"], got["rows"]
    lines = ["## The hold", "",
             "Without a carrier (vin held at 0) the Schmitt and its servo relax between V_L and V_H: sin rises",
             "tau ln((vdd - V_L)/(vdd - V_H)) and falls tau ln(V_H / V_L), tau = R_servo (C_c + C_sin) with",
             f"R_servo = {R_SERVO / 1e6:g} MOhm (the schmitt bench's servo, until the front end is sized). Every such half",
             "is far longer than t_M, so each would trip a ramp. The hold ramp is n_h source units (I_c / N_c each)",
             "into MIM units of C1's size, reset by every clk2f pulse and judged by a clinv at V_M.",
             "With the merged clk2f source the longest time between pulses while the block decodes is not a",
             "normal half but a stretched half's start to its ph_tr fall, t_M + t_d, so the hold must be slower",
             "than the ramps: t_hold = C_hold V_M / I_h.", ""]
    body = [[r["corner"], f"{r['up'] * 1e6:.2f}", f"{r['down'] * 1e6:.2f}"] for r in got["halves"]]
    lines += table(["corner", "sin rising (us)", "sin falling (us)"], body)
    lines += ["", f"Candidates (worst over the corners and 11 to 21 MHz; met: the peak at least {MARGIN_LOCKED * 1e3:.0f} mV"
              f" under V_M, a trip within {HOLD_LOSS_MAX * 1e6:g} us of the loss and within half the shortest"
              " relaxation half):", ""]
    lines += table(["n_h (units)", "C_hold (MIM units)", "least V_M - peak (mV)", "greatest trip after the loss (us)", "met"],
                   [[str(n), str(c), f"{m * 1e3:.0f}", f"{t * 1e6:.2f}", "yes" if ok else "no"]
                    for n, c, m, t, ok in got["tried"]])
    lines += ["", f"Taken: the fewest source units, then the fewest MIM units: n_h = {unit.n_h}, C_hold = {unit.c_units}"
              f" MIM unit(s) and {unit.c_par * 1e15:.1f} fF of its clinv's gates, the reset's junction and wiring"
              " (estimate). Per corner, worst over 11 to 21 MHz:", ""]
    body = []
    for corner in dict.fromkeys(r.corner for r in rows):
        mine = [r for r in rows if r.corner == corner]
        w = hold_model.worst(mine, lambda r: r.margin)
        body.append([corner, f"{w.f / 1e6:g}", ns(w.interval), f"{w.peak * 1e3:.0f}", f"{w.v_m * 1e3:.0f}",
                     f"{max(r.t_hold for r in mine) * 1e6:.2f}", f"{max(r.t_loss for r in mine) * 1e6:.2f}"])
    lines += table(["corner", "f (MHz)", "longest interval (ns)", "hold peak (mV)", "V_M (mV)", "t_hold (us)",
                    "trip after the loss (us)"], body)
    lines += ["", "The hold as drawn must also remember: a pulse that resets its ramp would release C1 and C2, and",
              "the next ramp would trip t_M after every edge of the relaxation. So a latch, clocked by clk2f,",
              "takes the hold's state at each pulse; C1 and C2 stay in reset and ph_tr high while the ramp or",
              "the latch is tripped, and the first short interval after the carrier returns clears it.",
              "While held the reference must not follow the relaxation's edges: it would lower I_c until t_hold",
              "passes the relaxation's half, release, and settle where every half trips (the runaway state of",
              "the clk2f source). So the hold gates clk2f off the reference and leaves vbias on C_P (Design notes, The hold).", ""]
    return lines


def area_section(found: dict) -> list[str]:
    from .pick import AREA_ROUTING
    parts = found["area"]
    drawn = sum(a for _, _, a in parts)
    lines = ["## Area (estimate)", "",
             "The drawn parts' boxes from the generators at the committed sizes; the block's area is taken",
             f"as their sum times {AREA_ROUTING:g} for wiring, wells and taps between them, an estimate until the block is laid out.", ""]
    lines += table(["part", "count", "area (um2)"], [[name, str(n), f"{a:.0f}"] for name, n, a in parts])
    lines += ["", f"Drawn parts {drawn:.0f} um2; the block {drawn * AREA_ROUTING:.0f} um2 (estimate) against the"
              " limit of 10,000 um2 and the plan's budget of 5,000 um2.", ""]
    return lines


def second_section(rows: list) -> list[str]:
    """The second simulations: each prediction against its schematic run, with the tolerance and the run."""
    runs = list(dict.fromkeys(r.run for r in rows))
    label = {run: f"{chr(ord('A') + k)}" for k, run in enumerate(runs)}
    lines = ["## Second simulations", "",
             "Each new kind of figure against a schematic simulation at one or more points. A miss past the",
             "tolerance is a listed miss on signoff/pending, not a retuned tolerance.", ""]
    lines += table(["figure", "where", "predicted", "simulated", "tolerance", "verdict", "run"],
                   [[r.figure, r.where, r.predicted, r.simulated, r.tolerance, r.verdict, label[r.run]] for r in rows])
    lines += [""] + [f"- Run {label[run]}: {run}." for run in runs]
    return lines + [""]
