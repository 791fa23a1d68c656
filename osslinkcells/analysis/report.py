from __future__ import annotations

import subprocess
from pathlib import Path

from . import fit, power, window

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


def write(path: Path, pick_, schemes: dict, deltas_all: dict, budget: list, faulted: list,
          amplitudes: dict, stretch: dict, generator: str) -> None:
    """Write the hand analysis report; its first line names the generator."""
    rows = pick_.rows
    d = pick_.design
    f_lo, f_hi = window.range_limits()
    run = f"`python3 -m osslinkcells.analysis.pick` (`make analysis`) at commit {commit()}"
    lines = [f"<!-- {generator.lstrip('# ')}; do not edit -->", "# Hand analysis", "",
             f"Every figure on this page comes from one run: {run}. Devices are the",
             "fitted EKV equation of design/device_fit.csv (ngspice DC runs of the kit's",
             "models); passives are read from the kit's model files. Corners are the",
             "block's eleven at 1.0 V; f = 16 MHz and 400 mV peak at vin unless a table",
             "says otherwise. C_par and C_x are estimates until the first extraction",
             f"(C_par = {d.c_par * 1e15:.2f} fF; Design review of the plan, R5).", ""]

    # ---------------------------------------------------------------- scheme
    lines += ["## Bias scheme", "",
              "t_M = C_tot V_M / I_c under each scheme, each calibrated to the same t_M at",
              "tt 27 C. Spread = (greatest - least) / (greatest + least).", ""]
    body = []
    for name, found in schemes.items():
        plain = [p.t_m for p in found["plain"]]
        crossed = [p.t_m for p in found["crossed"]]
        lo, hi = min(plain), max(plain)
        body.append([f"({name})", ns(lo), ns(hi), f"{(hi - lo) / (hi + lo) * 100:.1f} %",
                     ns(min(crossed)), ns(max(crossed)),
                     f"{(max(crossed) - min(crossed)) / (max(crossed) + min(crossed)) * 100:.1f} %"])
    lines += table(["scheme", "least t_M (ns), 11 corners", "greatest", "spread", "least, ss/ff x R,C corners",
                    "greatest", "spread"], body)
    window_share = (1 / f_hi - 0.5 / f_lo)
    lines += ["", f"The window at delta = 0 is {ns(window_share)} ns wide (+-{window_share / (1 / f_hi + 0.5 / f_lo) * 100:.0f} %"
              " about its centre). Chosen: scheme (b), the V_GS-referenced source: the least spread of the",
              "schemes the library can build now; (a) spends the whole window on its own, and (c) needs a",
              "rectified-carrier detector and a switched-capacitor source not built yet (Design notes, Bias",
              "scheme (c)). Under the kit's resistor and capacitor corners (not among the locked corners)",
              "(b) moves with R C and leaves the window; that crossing stays an open row of",
              "`make characterise`.", ""]

    # ---------------------------------------------------------------- input bias
    lines += ["## Input bias and delta", "",
              "bpsk's duty error delta at 400 mV at vin (C_c = 1 pF) per corner and input-bias scheme.",
              "The Schmitt inverts, so a servo must take bpsk (not bpsk_b) back into sin.", ""]
    names = ["fixed", "replica", "servo", "rc_servo"]
    body = [[corner] + [f"{row[n].delta:+.4f}" for n in names] + [f"{row['fixed'].v_h:.3f}", f"{row['fixed'].v_l:.3f}"]
            for corner, row in deltas_all.items()]
    lines += table(["corner"] + names + ["V_H (V)", "V_L (V)"], body)
    lines += ["", f"Chosen: {pick_.input_bias} (least worst |delta| of the schemes that draw no static current;",
              "the integrating servo would give delta = 0 but needs an amplifier not built).", ""]

    # ---------------------------------------------------------------- window
    lines += ["## Window per corner", "",
              f"Scheme (b), I = {d.i_ref * 1e9:.0f} nA at tt 27 C, R = {pick_.free / 1e6:.3g} MOhm at 27 C,"
              f" I_c = {pick_.n_c}/{pick_.n_r} I, C = {d.c_units} MIM units of {d.c_unit_w:g} x {d.c_unit_l:g} um.",
              "lo = (1/2 + delta)/14 MHz + t_r and hi = (1 - delta)/18 MHz - t_d; margin = min(t_M - lo, hi - t_M).", ""]
    body = [[r.corner, f"{r.v_m:.3f}", f"{r.i_c * 1e6:.3f}", f"{r.c_tot * 1e15:.1f}", ns(r.t_m), f"{r.delta:+.3f}",
             f"{r.t_r * 1e9:.2f}", ns(r.t_d), ns(r.lo), ns(r.hi), f"{r.margin * 1e9:.2f}",
             f"{r.f_low / 1e6:.2f}", f"{r.f_high / 1e6:.2f}", f"{r.margin_v * 1e3:.0f}",
             ns(r.recovery), ns(r.recovery_left)] for r in rows]
    lines += table(["corner", "V_M (V)", "I_c (uA)", "C_tot (fF)", "t_M (ns)", "delta", "t_r (ns)", "t_d (ns)",
                    "lo (ns)", "hi (ns)", "margin (ns)", "f_low (MHz)", "f_high (MHz)", "decision margin (mV)",
                    "recovery (ns)", "recovery left (ns)"], body)
    worst_m = min(rows, key=lambda r: r.margin)
    shares = window.shares(f_lo, f_hi, [r.t_m for r in rows], max(abs(r.delta) for r in rows),
                           max(r.t_r for r in rows), max(r.t_d for r in rows))
    lines += ["", f"Shares of the {ns(shares.window)} ns window (worst values over the corners): t_M spread"
              f" {ns(shares.spread)} ns, delta {ns(shares.delta)} ns, t_r {shares.t_r * 1e9:.2f} ns, t_d {ns(shares.t_d)} ns;"
              f" left {ns(shares.left)} ns. The tightest share is {shares.tightest()}. Worst corner: {worst_m.corner},"
              f" margin {worst_m.margin * 1e9:.2f} ns.", "",
              "recovery = t_reset + t_recover + t_inv + t_NOR; recovery left = t_M,min - 5 ns slack - recovery.", ""]

    # ---------------------------------------------------------------- amplitude
    lines += ["## Least amplitude at 16 MHz", ""]
    lines += table(["corner", "predicted least peak at vin (mV)"],
                   [[c, f"{a * 1e3:.0f}"] for c, a in amplitudes.items()])
    lines += [""]

    # ---------------------------------------------------------------- power
    lines += ["## Power at tt 27 C, 16 MHz", ""]
    lines += table(["part", "predicted (uW)", "target (uW)"],
                   [[p.name, f"{p.power * 1e6:.3f}", f"{p.target * 1e6:.1f}" if p.target else ""] for p in budget])
    lines += ["", f"Whole block: {power.total(budget) * 1e6:.2f} uW (target 3.8, limit 10, stretch 2)."]
    over = power.over_target(budget)
    if over:
        lines += ["Over target: " + "; ".join(f"{p.name} by {(p.power - p.target) * 1e6:.2f} uW" for p in over) + "."]
    lines += ["", f"With the I_c source at four times its width (the planted fault of Design review of the plan, R4): "
              f"{power.total(faulted) * 1e6:.2f} uW, {(power.total(faulted) - power.total(budget)) * 1e6:.2f} uW more,"
              f" ramp clipping included; the power goal is set at the prediction plus 25 %:"
              f" {power.total(budget) * 1.25 * 1e6:.2f} uW.", ""]

    # ---------------------------------------------------------------- verdicts
    least_f_low = max(r.f_low for r in rows)
    least_f_high = min(r.f_high for r in rows)
    worst_amp = max(amplitudes.values())
    tt = rows[0]
    lines += ["## What the analysis predicts for each row", ""]
    verdicts = [
        ["bit_errors (every corner, 16 MHz, 400 mV)", "met" if min(r.margin for r in rows) > 0 else "not met",
         f"least window margin {min(r.margin for r in rows) * 1e9:.2f} ns ({worst_m.corner})"],
        ["f_low_mhz <= 14", "met" if least_f_low <= 14e6 else f"not met by {(least_f_low - 14e6) / 1e6:.2f} MHz",
         f"greatest predicted f_low {least_f_low / 1e6:.2f} MHz"],
        ["f_high_mhz >= 18", "met" if least_f_high >= 18e6 else f"not met by {(18e6 - least_f_high) / 1e6:.2f} MHz",
         f"least predicted f_high {least_f_high / 1e6:.2f} MHz"],
        ["min_amplitude_mv <= 400", "met" if worst_amp <= 0.4 else "not met", f"greatest least amplitude {worst_amp * 1e3:.0f} mV"],
        ["margin_mv >= 60 (tt 27 C, 40 mismatch seeds)", "met without mismatch" if tt.margin_v >= 0.06 else "not met",
         f"{tt.margin_v * 1e3:.0f} mV at tt 27 C without mismatch; mismatch is not in the analysis"],
        ["power_uw <= 10 (tt 27 C)", "met" if power.total(budget) <= 10e-6 else "not met", f"{power.total(budget) * 1e6:.2f} uW"],
        ["stretch: f_low <= 11, f_high >= 21", stretch["verdict"], stretch["why"]],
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
              "- The Schmitt inverts (bpsk is high while sin is low), so the low-pass servo takes bpsk, not",
              "  bpsk_b, back into sin; from bpsk_b the loop would be positive (Design notes, Input bias).",
              ""]
    path.write_text("\n".join(lines))
