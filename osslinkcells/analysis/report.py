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
              "flip density p, and the reference settles at t_M / T = 0.70 * 2 / events:", ""]
    body = [[r["data"], f"{r['p']:.1f}", f"{r['window']:.2f}", f"{r['stuck_x']:.2f}", "yes" if r["stuck_holds"] else "no",
             f"{r['runaway_x']:.2f}", "yes" if r["runaway_holds"] else "no"] for r in merged["rows"]]
    lines += table(["data", "p", "events a period in the window", "t_M / T if t_M > T", "stuck state holds",
                    "t_M / T if t_M < T/2", "runaway holds"], body)
    acq = merged["acquisition"]

    from .pick import ACQUIRE_PERIODS

    def periods(v):
        return f"never (in {ACQUIRE_PERIODS} periods)" if v is None else f"{v} periods"
    lines += ["", f"- The stuck state holds for p > {merged['stuck_density']:.1f}; a run of equal bits or the PRBS leaves it.",
              "- The runaway holds for p < 0.6, so the reference must start from zero current and approach",
              "  from below; an overshoot of 40 % or more at power-up would enter it.",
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
              f" M_1 {loop.m1.w:g}/{loop.m1.l:g}, the clinv nfet's size. N_c / N_s centres t_M / T on 0.70 over the corners.", ""]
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
              "the integrating servo would give delta = 0 but needs an amplifier not built).", ""]

    # ---------------------------------------------------------------- window
    lines += ["## Window per corner", "",
              f"Scheme (c), I_lim = {d.i_ref * 1e9:.0f} nA at tt 27 C, clinv pfet {d.wp:g} um wide,"
              f" I_c = {pick_.n_c}/{pick_.n_s} I_s, C = {d.c_units} MIM units of {d.c_unit_w:g} x {d.c_unit_l:g} um.",
              "At 16 MHz: lo = (1/2 + delta)/f + t_r and hi = (1 - delta)/f - t_d; margin = min(t_M - lo, hi - t_M)."
              " t_M follows the period, so each frequency has its window (Reference, above).", ""]
    body = [[r.corner, f"{r.v_m:.3f}", f"{r.i_c * 1e6:.3f}", f"{r.c_tot * 1e15:.1f}", ns(r.t_m), f"{r.delta:+.3f}",
             f"{r.t_r * 1e9:.2f}", ns(r.t_d), ns(r.lo), ns(r.hi), f"{r.margin * 1e9:.2f}",
             f"{r.margin_v * 1e3:.0f}",
             ns(r.recovery), ns(r.recovery_left)] for r in rows]
    lines += table(["corner", "V_M (V)", "I_c (uA)", "C_tot (fF)", "t_M (ns)", "delta", "t_r (ns)", "t_d (ns)",
                    "lo (ns)", "hi (ns)", "margin (ns)", "decision margin (mV)",
                    "recovery (ns)", "recovery left (ns)"], body)
    worst_m = min(rows, key=lambda r: r.margin)
    shares = window.shares(16e6, 16e6, [r.t_m for r in rows], max(abs(r.delta) for r in rows),
                           max(r.t_r for r in rows), max(r.t_d for r in rows))
    lines += ["", f"Shares of the {ns(shares.window)} ns window at 16 MHz (worst values over the corners): t_M spread"
              f" {ns(shares.spread)} ns, delta {ns(shares.delta)} ns, t_r {shares.t_r * 1e9:.2f} ns, t_d {ns(shares.t_d)} ns;"
              f" left {ns(shares.left)} ns. The tightest share is {shares.tightest()}. Worst corner: {worst_m.corner},"
              f" margin {worst_m.margin * 1e9:.2f} ns.", "",
              "recovery = t_reset + t_recover + t_inv + t_NOR; recovery left = t_M,min - 5 ns slack - recovery.",
              "Candidates of I_lim and the clinv pfet (worst over the corners):", ""]
    lines += table(["I_lim (nA)", "clinv pfet W (um)", "least margin, 14 to 18 MHz (ns)", "at 11 and 21 MHz (ns)",
                    "recovery left (ns)", "reference power at tt 27 C (uW)"],
                   [[f"{i * 1e9:.0f}", f"{wp:g}", f"{m * 1e9:.2f}", f"{e * 1e9:.2f}", ns(left), f"{p * 1e6:.3f}"]
                    for i, wp, m, e, left, p in pick_.tried])
    lines += ["", "Taken: of the candidates with recovery left, a least margin of at least 3 ns over 14 to 18 MHz",
              "and a positive one at 11 and 21 MHz, the one whose reference draws least (Design notes, Sizing pick)."]
    lines += [""]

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

    # ---------------------------------------------------------------- CI count
    count, total = found["periods"]
    lines += ["## Carrier periods of the cells configuration", "",
              "Carrier periods simulated per bench in a cells-configuration run: the cells' benches today and",
              "the benches the reference and the clk2f source will need, each from a settled start where it can.", ""]
    lines += table(["bench", "runs", "carrier periods"], [[name or "", str(runs), str(n)] for name, runs, n in count])
    lines += ["", f"Total {total} carrier periods against 20,000.", ""]

    # ---------------------------------------------------------------- second simulations
    lines += second_section(found["second"])

    # ---------------------------------------------------------------- verdicts
    from .pick import FREQUENCIES as freqs

    def least_margin(f):
        return min(values[freqs.index(f)] for values in ref["margins"].values())
    worst_amp = max(amplitudes.values())
    tt = rows[0]
    lines += ["## What the analysis predicts for each row", ""]
    verdicts = [
        ["bit_errors (every corner, 16 MHz, 400 mV)", "met" if min(r.margin for r in rows) > 0 else "not met",
         f"least window margin {min(r.margin for r in rows) * 1e9:.2f} ns ({worst_m.corner})"],
        ["f_low_mhz <= 14", "met" if least_margin(14e6) > 0 else "not met",
         f"least window margin at 14 MHz {least_margin(14e6) * 1e9:.2f} ns"],
        ["f_high_mhz >= 18", "met" if least_margin(18e6) > 0 else "not met",
         f"least window margin at 18 MHz {least_margin(18e6) * 1e9:.2f} ns"],
        ["min_amplitude_mv <= 400", "met" if worst_amp <= 0.4 else "not met", f"greatest least amplitude {worst_amp * 1e3:.0f} mV"],
        ["margin_mv >= 60 (tt 27 C, 40 mismatch seeds)", "met without mismatch" if tt.margin_v >= 0.06 else "not met",
         f"{tt.margin_v * 1e3:.0f} mV at tt 27 C without mismatch; mismatch is not in the analysis"],
        ["power_uw <= 10 (tt 27 C)", "met" if power.total(budget) <= 10e-6 else "not met", f"{power.total(budget) * 1e6:.2f} uW"],
        ["stretch: f_low <= 11, f_high >= 21", "met" if min(least_margin(11e6), least_margin(21e6)) > 0 else "not met",
         f"least window margin {least_margin(11e6) * 1e9:.2f} ns at 11 MHz, {least_margin(21e6) * 1e9:.2f} ns at 21 MHz"],
        ["stretch: margin >= 60 mV at every corner", "met" if min(r.margin_v for r in rows) >= 0.06 else "not met",
         f"least {min(r.margin_v for r in rows) * 1e3:.0f} mV"],
        ["stretch: power <= 2 uW", "met" if power.total(budget) <= 2e-6 else
         f"not met by {(power.total(budget) - 2e-6) * 1e6:.2f} uW", ""],
    ]
    lines += table(["row", "prediction", "numbers"], verdicts)
    lines += [""]

    # ---------------------------------------------------------------- limits of the analysis
    lines += ["## Limits of this analysis", "",
              f"- The device fit: {fit_quality()} (|ln(I_fit/I_sim)| over V_GS 0.2 to 1.0 V at V_SB = 0).",
              "  The equation's one slope factor also sets the body effect, which it overstates for the",
              "  nfet (about 90 mV of shift at V_SB = 0.3 V where the kit gives about 55 mV).",
              "- The kit's sf corner makes nfet_01v8_lvt faster and pfet_01v8_lvt slower (and fs the",
              "  reverse), against its own header's words; the corner names here are the kit's.",
              "- Capacitances on out_1, out_2, x and the logic nets are estimates until extraction; the",
              "  delays t_d and the recovery are first-order (C V / I) figures; the DFF set-up is taken",
              "  as two gate delays. Mismatch is not in the analysis: margin_mv's 40 seeds are not predicted.",
              "- The reference's settling is an averaged model (the OTA a tanh, the switched C_s a conductance);",
              "  the clk2f source's power counts C_ox W L of each gate it drives, with no crowbar current.",
              "- The Schmitt inverts (bpsk is high while sin is low), so the low-pass servo takes bpsk, not",
              "  bpsk_b, back into sin; from bpsk_b the loop would be positive (Design notes, Input bias).",
              ""]
    path.write_text("\n".join(lines))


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
