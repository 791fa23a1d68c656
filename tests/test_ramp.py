from __future__ import annotations

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from osslinkcells.analysis import ekv, ramp
from osslinkcells.primitives import mos
from osslinkcells.tech import layers

I_C = 0.5e-6        # A
C = 50e-15          # F, C1 = C2
F = 16e6            # Hz: T = 62.5 ns, T/2 = 31.25 ns
VDD = 1.0           # V
# A switch floor and drop, rounded, of the size the check bench below shows for pfet_01v8_lvt
# W = 0.42, L = 0.35 at 0.5 uA, tt, 27 C (0.50 V with out at 0.31 V; 0.037 V with out at 0.625 V).
FLOOR = {"v_floor": 0.49, "v_switch": 0.04}


# ---- hand calculations, one point each (1 % catches a factor of 2) ----

def test_peak_by_hand():
    # 0.5 uA * 31.25 ns / 50 fF = 15.625 fC / 50 fF = 0.3125 V; from a 50 mV pedestal 0.3625 V;
    # 62.5 ns gives 0.625 V, clamped to a 0.5 V ceiling.
    assert ramp.peak(I_C, C, 31.25e-9, 0.0, 1.0) == pytest.approx(0.3125, rel=0.01)
    assert ramp.peak(I_C, C, 31.25e-9, 0.05, 1.0) == pytest.approx(0.3625, rel=0.01)
    assert ramp.peak(I_C, C, 62.5e-9, 0.0, 1.0) == pytest.approx(0.625, rel=0.01)
    assert ramp.peak(I_C, C, 62.5e-9, 0.0, 0.5) == pytest.approx(0.5, rel=0.01)


def test_clamp_in_both_orders():
    # The peak is the lesser of ramp (0.625 V) and ceiling: ceiling above, then below.
    assert ramp.peak(I_C, C, 62.5e-9, 0.0, 0.7) == pytest.approx(0.625, rel=1e-9)
    assert ramp.peak(I_C, C, 62.5e-9, 0.0, 0.6) == pytest.approx(0.6, rel=1e-9)


def test_ceiling_by_hand():
    # 1.0 V - 0.12 V (source V_DSsat) - 0.04 V (switch drop) = 0.84 V.
    assert ramp.ceiling(1.0, 0.12, 0.04) == pytest.approx(0.84, rel=0.01)
    # Just inside and just past no headroom at all: 1.0 - 0.6 - 0.39 = 10 mV; 1.0 - 0.6 - 0.41 < 0.
    assert ramp.ceiling(1.0, 0.6, 0.39) == pytest.approx(0.01, rel=0.01)
    with pytest.raises(ValueError, match="headroom"):
        ramp.ceiling(1.0, 0.6, 0.41)
    with pytest.raises(ValueError, match="vdsat_source"):
        ramp.ceiling(1.0, -0.1, 0.04)


def test_pedestal_ideal_switches_by_hand():
    # x at 0.625 V shared with 50 fF at 0 V through an ideal switch:
    # 5 fF * 0.625 V / (5 fF + 50 fF) = 3.125 fC / 55 fF = 56.8 mV.
    assert ramp.pedestal(5e-15, C, 0.625) == pytest.approx(0.0568, rel=0.01)


def test_pedestal_with_switch_floor_by_hand():
    # x at 0.65 V falls to the floor 0.49 V; 5 fF * 0.16 V = 0.8 fC on 50 fF = 16.0 mV,
    # below the knee 0.49 - 0.04 = 0.45 V, so x does stop at its floor.
    assert ramp.pedestal(5e-15, C, 0.65, **FLOOR) == pytest.approx(0.016, rel=0.01)
    # x below its floor gives nothing.
    assert ramp.pedestal(5e-15, C, 0.45, **FLOOR) == 0.0
    # A large C_x pushes out past the knee: x and out settle together (x = out + 0.04 V):
    # 50 fF * (0.8 - 0.05) V / 100 fF = 0.375 V (charge: 40 fC = 50 fF * 0.375 + 50 fF * 0.425).
    assert ramp.pedestal(50e-15, C, 0.8, v_floor=0.2, v_switch=0.05) == pytest.approx(0.375, rel=0.01)


def test_pedestal_is_a_half_cycle_of_no_length():
    for c_x, v_prev in ((5e-15, 0.65), (50e-15, 0.8), (5e-15, 0.45)):
        v, _ = ramp.half_cycle(I_C, C, c_x, 0.0, v_prev, 1.0, **FLOOR)
        assert ramp.pedestal(c_x, C, v_prev, **FLOOR) == pytest.approx(v, abs=1e-12)


def test_half_cycle_x_below_its_floor():
    # x starts at 0.2 V, floor 0.49 V: 1 ns of 0.5 uA (0.5 fC) lifts 5 fF by 0.1 V to 0.3 V; out stays at 0.
    v, x = ramp.half_cycle(I_C, C, 5e-15, 1e-9, 0.2, 1.0, **FLOOR)
    assert v == 0.0
    assert x == pytest.approx(0.3, rel=0.01)


def test_half_cycles_ideal_switches_by_hand():
    # C_x = 5 fF, x follows out (no floor, no drop):
    # normal (steady): 15.625 fC / 50 fF = 0.3125 V, x = 0.3125 V;
    # stretched: (5 fF * 0.3125 V + 31.25 fC) / 55 fF = 32.8125 / 55 = 0.59659 V;
    # normal after it: (5 fF * 0.59659 V + 15.625 fC) / 55 fF = 18.6080 / 55 = 0.33833 V;
    # pedestals: 5 * 0.3125 / 55 = 28.41 mV after a normal half, 5 * 0.59659 / 55 = 54.24 mV after a stretched one.
    h = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD)
    assert h.t_normal == pytest.approx(31.25e-9, rel=1e-9)
    assert h.t_stretched == pytest.approx(62.5e-9, rel=1e-9)
    assert h.normal == pytest.approx(0.3125, rel=0.01)
    assert h.stretched == pytest.approx(0.59659, rel=0.01)
    assert h.normal_after_stretched == pytest.approx(0.33833, rel=0.01)
    assert h.pedestal_normal == pytest.approx(0.02841, rel=0.01)
    assert h.pedestal_stretched == pytest.approx(0.05424, rel=0.01)


def test_half_cycles_with_switch_floor_by_hand():
    # Floor 0.49 V, drop 0.04 V, knee 0.45 V, C_x = 5 fF:
    # normal 0.3125 V (below the knee), x stays at 0.49 V, no pedestal;
    # stretched: Q = 5 * 0.49 + 31.25 = 33.70 fC, past the knee (50 * 0.45 + 5 * 0.49 = 24.95 fC):
    #   (33.70 - 5 * 0.04) / 55 = 0.60909 V, x = 0.64909 V;
    # pedestal after it: 5 fF * (0.64909 - 0.49) V / 50 fF = 15.91 mV;
    # normal after it: 0.3125 + 0.01591 = 0.32841 V.
    h = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **FLOOR)
    assert h.normal == pytest.approx(0.3125, rel=0.01)
    assert h.x_normal == pytest.approx(0.49, rel=0.01)
    assert h.pedestal_normal == 0.0
    assert h.stretched == pytest.approx(0.60909, rel=0.01)
    assert h.x_stretched == pytest.approx(0.64909, rel=0.01)
    assert h.pedestal_stretched == pytest.approx(0.01591, rel=0.01)
    assert h.normal_after_stretched == pytest.approx(0.32841, rel=0.01)


def test_half_cycles_at_the_ceiling_by_hand():
    # Ceiling 0.55 V: the stretched ramp (0.609 V) stops there, x at 0.59 V;
    # pedestal 5 * (0.59 - 0.49) / 50 = 10 mV, normal after it 0.3225 V.
    h = ramp.half_cycles(I_C, C, 5e-15, F, VDD, 0.55, **FLOOR)
    assert h.stretched == pytest.approx(0.55, rel=1e-9)
    assert h.x_stretched == pytest.approx(0.59, rel=1e-9)
    assert h.normal_after_stretched == pytest.approx(0.3225, rel=0.01)
    # Ceiling above the stretched peak: no clamp.
    assert ramp.half_cycles(I_C, C, 5e-15, F, VDD, 0.65, **FLOOR).stretched == pytest.approx(0.60909, rel=0.01)


def test_half_cycles_duty_error_by_hand():
    # delta = 0.05: normal (longest) 0.55 T = 34.375 ns -> 0.34375 V;
    # stretched (shortest) 0.95 T = 59.375 ns: (2.45 + 29.6875 - 0.2) fC / 55 fF = 0.58068 V;
    # the pedestal comes after the longest stretched, 1.05 T = 65.625 ns:
    #   (2.45 + 32.8125 - 0.2) / 55 = 0.6375 V, x = 0.6775 V, pedestal 5 * 0.1875 / 50 = 18.75 mV;
    # normal after it: 0.34375 + 0.01875 = 0.3625 V. (After the shortest one, x = 0.62068 V and
    # it would be 0.35682 V: the model must take the larger.)
    h = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, 0.05, **FLOOR)
    assert h.t_normal == pytest.approx(34.375e-9, rel=1e-9)
    assert h.t_stretched == pytest.approx(59.375e-9, rel=1e-9)
    assert h.normal == pytest.approx(0.34375, rel=0.01)
    assert h.stretched == pytest.approx(0.58068, rel=0.01)
    assert h.pedestal_stretched == pytest.approx(0.01875, rel=0.01)
    assert h.normal_after_stretched == pytest.approx(0.3625, rel=0.005)


def test_t_cross_by_hand():
    # 50 fF * 0.45 V / 0.5 uA = 45 ns; from a 16 mV pedestal 50 fF * 0.434 V / 0.5 uA = 43.4 ns.
    assert ramp.t_cross(I_C, C, 0.45) == pytest.approx(45e-9, rel=0.01)
    assert ramp.t_cross(I_C, C, 0.45, 0.016) == pytest.approx(43.4e-9, rel=0.01)
    # Past the knee (0.45 V) x follows: V_M = 0.5 V adds 5 fF * (0.54 - 0.49) V = 0.25 fC:
    # (25 + 0.25) fC / 0.5 uA = 50.5 ns; at the knee itself x has not moved: 45 ns.
    assert ramp.t_cross(I_C, C, 0.5, c_x=5e-15, **FLOOR) == pytest.approx(50.5e-9, rel=0.005)
    assert ramp.t_cross(I_C, C, 0.45, c_x=5e-15, **FLOOR) == pytest.approx(45e-9, rel=0.005)


def test_t_cross_ends():
    # Pedestal above V_M: trips at once; V_M at or above the ceiling: never, on both sides of it.
    assert ramp.t_cross(I_C, C, 0.3, 0.31) == 0.0
    assert ramp.t_cross(I_C, C, 0.5, v_ceil=0.5) == math.inf
    assert ramp.t_cross(I_C, C, 0.5, v_ceil=0.49) == math.inf
    assert ramp.t_cross(I_C, C, 0.5, v_ceil=0.51) == pytest.approx(50e-9, rel=0.01)


# ---- senses ----

def test_stretched_is_about_twice_normal():
    assert ramp.half_cycles(I_C, C, 0.0, F, VDD, VDD).ratio == pytest.approx(2.0, rel=1e-9)
    for c_x, levels in ((5e-15, {}), (5e-15, FLOOR)):
        assert 1.8 < ramp.half_cycles(I_C, C, c_x, F, VDD, VDD, **levels).ratio < 2.2


def test_normal_after_stretched_exceeds_normal_by_the_pedestal_difference():
    for levels in ({}, FLOOR):
        h = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **levels)
        assert h.normal_after_stretched > h.normal
        assert h.pedestal_stretched > h.pedestal_normal
        assert h.normal_after_stretched - h.normal == pytest.approx(
            h.pedestal_stretched - h.pedestal_normal, rel=1e-6)


def test_no_x_capacitance_no_pedestal():
    h = ramp.half_cycles(I_C, C, 0.0, F, VDD, VDD, **FLOOR)
    assert h.normal_after_stretched == pytest.approx(h.normal, rel=1e-12)
    assert h.stretched == pytest.approx(2 * h.normal, rel=1e-12)


# ---- input errors ----

@pytest.mark.parametrize("bad", [0.0, -0.5e-6, float("nan")])
def test_bad_current(bad):
    for call in (lambda: ramp.peak(bad, C, 31.25e-9, 0.0, 1.0),
                 lambda: ramp.half_cycle(bad, C, 5e-15, 31.25e-9, 0.49, 1.0),
                 lambda: ramp.half_cycles(bad, C, 5e-15, F, VDD, VDD),
                 lambda: ramp.t_cross(bad, C, 0.45)):
        with pytest.raises(ValueError, match="I_c"):
            call()


@pytest.mark.parametrize("bad", [0.0, -50e-15])
def test_bad_capacitance(bad):
    for call in (lambda: ramp.peak(I_C, bad, 31.25e-9, 0.0, 1.0),
                 lambda: ramp.pedestal(5e-15, bad, 0.6),
                 lambda: ramp.half_cycle(I_C, bad, 5e-15, 31.25e-9, 0.49, 1.0),
                 lambda: ramp.half_cycles(I_C, bad, 5e-15, F, VDD, VDD),
                 lambda: ramp.t_cross(I_C, bad, 0.45)):
        with pytest.raises(ValueError, match="C_tot"):
            call()
    with pytest.raises(ValueError, match="C_x"):
        ramp.half_cycles(I_C, C, -5e-15, F, VDD, VDD)


@pytest.mark.parametrize("bad", [0.0, -16e6])
def test_bad_frequency(bad):
    with pytest.raises(ValueError, match="f must"):
        ramp.half_cycles(I_C, C, 5e-15, bad, VDD, VDD)


def test_bad_delta_and_levels():
    with pytest.raises(ValueError, match="delta"):
        ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, 0.5)
    with pytest.raises(ValueError, match="delta"):
        ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, -0.01)
    with pytest.raises(ValueError, match="above vdd"):
        ramp.half_cycles(I_C, C, 5e-15, F, VDD, 1.01)
    with pytest.raises(ValueError, match="below vdd"):
        ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, v_floor=1.0)


# ---- the switch's node from the device equation ----

# Made-up parameters of the size of a pfet_01v8_lvt at L = 0.35 um (the fitted table is
# osslinkcells.analysis.fit's; these only exercise the solve).
PFET = ekv.Params(model="pfet_01v8_lvt", l=0.35, corner="tt", temp=27.0,
                  vt0=0.45, n=1.35, ispec=1.5e-7, sigma=0.02, theta=0.2)


def test_switch_node_carries_i_c():
    for v_out in (0.0, 0.3, 0.6):
        v_x = ramp.switch_node(PFET, 0.42, I_C, VDD, v_out)
        assert v_out < v_x < VDD
        assert float(ekv.ids(PFET, 0.42, v_x, v_x - v_out, VDD - v_x)) == pytest.approx(I_C, rel=1e-6)


def test_switch_node_floor_and_drop():
    low = ramp.switch_node(PFET, 0.42, I_C, VDD, 0.0)
    mid = ramp.switch_node(PFET, 0.42, I_C, VDD, 0.3)
    top = ramp.switch_node(PFET, 0.42, I_C, VDD, 0.6)
    assert low <= mid < top                  # the floor holds x up while out is low
    assert top - 0.6 < mid - 0.3             # the drop shrinks as the switch leaves saturation


def test_switch_node_errors():
    with pytest.raises(ValueError, match="carries less"):
        ramp.switch_node(PFET, 0.42, 1e-3, VDD, 0.0)
    with pytest.raises(ValueError, match="not below vdd"):
        ramp.switch_node(PFET, 0.42, I_C, VDD, 1.0)
    with pytest.raises(ValueError, match="I_c"):
        ramp.switch_node(PFET, 0.42, 0.0, VDD, 0.0)


# ---- second simulation: the schematic-level ramp in ngspice, tt, 27 C ----

RUN = Path(__file__).resolve().parents[1] / "build" / "ramp_check"
TEMPLATES = Path(ramp.__file__).resolve().parent / "templates"
CORNER, TEMP = "tt", 27
EDGE = 0.2e-9               # bpsk edges
T_HALF = 1 / (2 * F)
# Four preamble halves: the ideal source has no DC path, so the operating point
# starts x above vdd (held by its junction to the well) and the first half is no ramp.
HALVES = [(1, "preamble")] * 4 + [(1, "normal"), (1, "normal"), (2, "stretched"), (1, "after"),
                                  (1, "normal"), (1, "normal"), (1, "normal"), (2, "stretched"),
                                  (1, "after"), (1, "normal")]
PEAK_FROM = 2e-9            # past the other capacitor's reset and the release's feedthrough
PEAK_PAST_END = 0.3e-9      # through the end edge: its feedthrough bump is in the peak V_M sees
IDLE_FROM = 5e-9            # a reset 0.6 V capacitor has settled (about 0.5 ns per e-fold)
# Check bands: each peak within 15 %, stretched/normal 1.8 to 2.2, the idle
# capacitor below 20 mV; the pedestal within 30 % or 3 mV of the model.
BAND, RATIO, IDLE_MAX, PED_REL, PED_ABS = 0.15, (1.8, 2.2), 0.02, 0.30, 3e-3
V_LOW = I_C * T_HALF / C    # out level at which the switch's floor is read (the normal peak)
V_HIGH = 2 * V_LOW          # and its drop (the stretched peak)
RUNS = {"bare": 0.0, "cx5f": 5e-15}    # no capacitor on x; 5 fF for the real source's drain and wiring


def _halves() -> list[dict]:
    out, start = [], 0.0
    for k, (n, kind) in enumerate(HALVES):
        end = start + n * T_HALF
        high = k % 2 == 0
        out.append({"kind": kind, "high": high, "start": start, "end": end,
                    "ramp": "out_1" if high else "out_2", "idle": "out_2" if high else "out_1",
                    "peak_from": start + PEAK_FROM, "peak_to": end + PEAK_PAST_END,
                    "idle_from": start + IDLE_FROM})
        start = end
    return out


def _bpsk(halves) -> list[tuple[float, float]]:
    points = [(0.0, VDD)]
    for h in halves:
        level = VDD if h["high"] else 0.0
        points += [(h["end"], level), (h["end"] + EDGE, VDD - level)]
    return points


def _deck(cx: float, corner: str = CORNER) -> str:
    w, l = 0.42, 0.35
    area, perimeter = w * mos.END, 2 * (w + mos.END)     # the drawn primitive's end region (um2, um)
    halves = _halves()
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template("ramp_check.sp.j2").render(
        kit_root=layers.kit_root("sky130A"), corner=corner, temp=TEMP, vdd=VDD, i_c=I_C, c=C, cx=cx,
        dev=f"W={w} L={l} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}",
        halves=halves, bpsk=_bpsk(halves), t_half=T_HALF, v_low=V_LOW, v_high=V_HIGH,
        t_step=20e-12, t_max=100e-12, t_stop=halves[-1]["end"] + 1e-9)


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", re.I)
TROUBLE = re.compile(r"error|abort|too small|fail|warning: singular", re.I)


def _run(name: str, cx: float, corner: str = CORNER) -> dict[str, float]:
    """Render and run one deck in its own folder; every figure by name. Any
    trouble fails, never skips."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the ramp check needs it"
    folder = RUN / f"{corner}_{TEMP}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / "deck.sp").write_text(_deck(cx, corner))
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited {done.returncode}, see {folder / 'ngspice.log'}"
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    assert not trouble, f"ngspice reported trouble in {folder}: {trouble[:5]}"
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    wanted = ["sw_x_low", "sw_x_high", "sw_bs", "sw_bd", "sw_cgs", "sw_cgdo", "rs_bd", "rs_cgdo"]
    wanted += [f"{what}_{k}" for k in range(len(HALVES)) for what in ("peak", "idle", "x")]
    missing = [name for name in wanted if name not in figures]
    assert not missing, f"the deck in {folder} printed no {missing[:5]}"
    return figures


def _model(figures: dict, cx: float) -> tuple[ramp.HalfCycles, dict]:
    """The model at this run's capacitances and switch levels, all read from the run's operating points:
    C_par = both drain junctions and overlaps on out; C_x = cx, both switches' source junctions and the
    on switch's gate-to-source capacitance (its gate is held at 0 V)."""
    used = {"c_par": figures["sw_bd"] + figures["rs_bd"] + figures["sw_cgdo"] + figures["rs_cgdo"],
            "c_x": cx + 2 * figures["sw_bs"] + abs(figures["sw_cgs"]),
            "v_floor": figures["sw_x_low"], "v_switch": figures["sw_x_high"] - V_HIGH}
    model = ramp.half_cycles(I_C, C + used["c_par"], used["c_x"], F, VDD,
                             ramp.ceiling(VDD, 0.0, used["v_switch"]),   # ideal source: no V_DSsat
                             v_floor=used["v_floor"], v_switch=used["v_switch"])
    return model, used


def judge(figures: dict, model: ramp.HalfCycles) -> list[str]:
    """Every way the run differs from the model beyond the check bands."""
    problems = []
    halves = _halves()
    expect = {"normal": model.normal, "stretched": model.stretched, "after": model.normal_after_stretched}
    for k, h in enumerate(halves):
        if h["kind"] == "preamble":
            continue
        peak, idle = figures[f"peak_{k}"], figures[f"idle_{k}"]
        side = "high" if h["high"] else "low"
        if not (peak > 0.5 * model.normal and idle < IDLE_MAX):
            problems.append(f"half {k}, bpsk {side}: {h['ramp']} peaks at {peak:.4f} V and {h['idle']} at "
                            f"{idle:.4f} V; {h['ramp']} must be the one that ramps")
        if abs(peak / expect[h["kind"]] - 1) > BAND:
            problems.append(f"half {k} ({h['kind']}): {peak:.4f} V simulated, {expect[h['kind']]:.4f} V predicted")
    for k, h in enumerate(halves):
        if h["kind"] not in ("stretched", "after"):
            continue
        normals = [figures[f"peak_{j}"] for j, g in enumerate(halves) if g["kind"] == "normal" and g["high"] == h["high"]]
        normal = sum(normals) / len(normals)
        if h["kind"] == "stretched":
            ratio = figures[f"peak_{k}"] / normal
            if not RATIO[0] <= ratio <= RATIO[1]:
                problems.append(f"half {k}: stretched / normal = {ratio:.3f}, outside {RATIO}")
        else:
            simulated = figures[f"peak_{k}"] - normal
            predicted = model.normal_after_stretched - model.normal
            if abs(simulated - predicted) > max(PED_REL * predicted, PED_ABS):
                problems.append(f"half {k}: pedestal after the stretched half {simulated * 1e3:.1f} mV simulated, "
                                f"{predicted * 1e3:.1f} mV predicted")
    return problems


def _report(name: str, figures: dict, model: ramp.HalfCycles, used: dict) -> None:
    """peaks.csv in the run folder: simulated and predicted peak of every half (V), corner and run named."""
    expect = {"normal": model.normal, "stretched": model.stretched, "after": model.normal_after_stretched}
    folder = RUN / f"{CORNER}_{TEMP}_{name}"
    lines = [f"# ramp check {name}, {CORNER}, {TEMP} C, run {folder}; C = {C * 1e15:g} fF, I_c = {I_C * 1e6:g} uA, "
             f"f = {F / 1e6:g} MHz; model C_par = {used['c_par'] * 1e15:.3f} fF, C_x = {used['c_x'] * 1e15:.3f} fF, "
             f"V_floor = {used['v_floor']:.4f} V, V_switch = {used['v_switch']:.4f} V",
             "half,kind,bpsk,node,peak_v_simulated,peak_v_predicted,x_end_v_simulated"]
    for k, h in enumerate(_halves()):
        predicted = f"{expect[h['kind']]:.4f}" if h["kind"] in expect else ""
        lines.append(f"{k},{h['kind']},{'high' if h['high'] else 'low'},{h['ramp']},"
                     f"{figures[f'peak_{k}']:.4f},{predicted},{figures[f'x_{k}']:.4f}")
    (folder / "peaks.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def runs():
    out = {}
    for name, cx in RUNS.items():
        figures = _run(name, cx)
        model, used = _model(figures, cx)
        _report(name, figures, model, used)
        out[name] = (figures, model, used)
    return out


@pytest.mark.parametrize("name", list(RUNS))
def test_ngspice_ramp_matches_model(runs, name):
    figures, model, used = runs[name]
    problems = judge(figures, model)
    assert not problems, "\n".join(problems)


def test_run_fails_on_a_garbled_deck():
    # A corner the kit's library has no section for: ngspice stops, and the check must fail.
    with pytest.raises(AssertionError, match="ngspice exited"):
        _run("garbled", 0.0, corner="nocorner")


def test_run_fails_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="ngspice is not on PATH"):
        _run("bare", 0.0)


def _ideal_figures(model: ramp.HalfCycles, **override) -> dict:
    """What a run would print if it matched the model exactly."""
    expect = {"preamble": model.normal, "normal": model.normal, "stretched": model.stretched,
              "after": model.normal_after_stretched}
    figures = {}
    for k, h in enumerate(_halves()):
        figures[f"peak_{k}"], figures[f"idle_{k}"] = expect[h["kind"]], 0.0
    figures.update(override)
    return figures


def test_judge_passes_the_model_itself():
    model = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **FLOOR)
    assert judge(_ideal_figures(model), model) == []


def test_judge_catches_swapped_senses():
    # out_2 ramping while bpsk is high: the deck's out_1 stays at 0, out_2 (idle) rises.
    model = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **FLOOR)
    figures = _ideal_figures(model, peak_4=0.0, idle_4=model.normal)
    assert any("must be the one that ramps" in p for p in judge(figures, model))


def test_judge_band_just_past_each_limit():
    model = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **FLOOR)
    for factor, caught in ((1.16, True), (1.14, False), (0.84, True), (0.86, False)):
        # half 10, a normal on out_1 not used for the pedestal's reference alone (three normals on out_1)
        figures = _ideal_figures(model, peak_10=model.normal * factor)
        found = [p for p in judge(figures, model) if p.startswith("half 10 ")]
        assert bool(found) == caught, (factor, found)


def test_judge_catches_ratio_and_pedestal():
    model = ramp.half_cycles(I_C, C, 5e-15, F, VDD, VDD, **FLOOR)
    # A stretched half at 1.7 x normal (inside its own 15 % band is not enough).
    figures = _ideal_figures(model, peak_6=1.7 * model.normal)
    assert any("stretched / normal" in p for p in judge(figures, model))
    # A pedestal of the plain charge share, C_x * V_prev / (C_x + C_tot) = 5 * 0.609 / 55 = 55 mV, not 16 mV.
    figures = _ideal_figures(model, peak_7=model.normal + 0.055)
    assert any("pedestal" in p for p in judge(figures, model))
    # Too small a pedestal is caught as well (none at all: 0 mV against 16 mV).
    figures = _ideal_figures(model, peak_12=model.normal)
    assert any("half 12: pedestal" in p for p in judge(figures, model))


# ---- the cascode and C_x from the drawn geometry ----

from osslinkcells.analysis import cascode  # noqa: E402
from osslinkcells.primitives.mos import MosSize  # noqa: E402

UNIT = MosSize("pfet_01v8_lvt", 0.42, 4.0)
SWITCH = MosSize("pfet_01v8_lvt", 0.42, 0.35)
TT = {"name": "tt_27c", "process": "tt", "temp": 27.0, "vdd": 1.0}
FF_HOT = {"name": "ff_100c", "process": "ff", "temp": 100.0, "vdd": 1.0}


# Capacitances in F take abs=0: pytest.approx's default absolute tolerance of 1e-12 passes any two of them.

def test_array_drains_by_hand():
    # 66 one-finger units, dummies at the ends: 33 drain regions of MID x W between two gates;
    # area 33 * 0.28 * 0.42 = 3.8808 um2, field edge 33 * 2 * 0.28 = 18.48 um, gate edge 66 * 0.42 = 27.72 um.
    drains, sources = cascode.array_geometry(66, 0.42)
    assert (drains.area, drains.field, drains.gate_edge) == pytest.approx((3.8808, 18.48, 27.72))
    assert drains.per_device() == pytest.approx((0.0588, 0.70))
    # sources: 32 MID regions, one MID beside each dummy, two END regions at the row's ends
    assert sources.area == pytest.approx((34 * 0.28 + 2 * 0.285) * 0.42)
    # three units: s s d s d s -> two drain regions
    drains3, _ = cascode.array_geometry(3, 0.42)
    assert drains3.area == pytest.approx(2 * 0.28 * 0.42) and drains3.gate_edge == pytest.approx(4 * 0.42)


def test_device_drains_by_hand():
    # one finger: s d, the drain an END region: 0.285 * 0.42 um2, field 2 * 0.285 + 0.42, gate edge 0.42
    drain, source = cascode.device_geometry(SWITCH)
    assert (drain.area, drain.field, drain.gate_edge) == pytest.approx((0.1197, 0.99, 0.42))
    assert drain.perimeter == pytest.approx(1.41)
    # four fingers: s d s d s, drains two MID regions, sources two END and one MID
    drain4, source4 = cascode.device_geometry(MosSize("pfet_01v8_lvt", 0.42, 0.35, 4))
    assert drain4.area == pytest.approx(2 * 0.28 * 0.42) and drain4.gate_edge == pytest.approx(4 * 0.42)
    assert source4.area == pytest.approx((2 * 0.285 + 0.28) * 0.42)


@pytest.mark.parametrize("call, match", [
    (lambda: cascode.unit_row(0), "unit count"),
    (lambda: cascode.unit_row(True), "unit count"),
    (lambda: cascode.device_row(0), "finger count"),
    (lambda: cascode.strip_geometry(0.42, ["s"], "s"), "two regions"),
    (lambda: cascode.strip_geometry(0.42, ["s", "s"], "d"), "no region"),
    (lambda: cascode.strip_geometry(0.0, ["s", "d"], "d"), "W must"),
])
def test_geometry_errors(call, match):
    with pytest.raises(cascode.CascodeError, match=match):
        call()


def test_row_length_by_hand():
    # 68 fingers of 4 um, 67 MID regions, two END: 272 + 18.76 + 0.57 = 291.33 um
    assert cascode.row_length(66, 4.0) == pytest.approx(291.33)


def test_kit_junction_values():
    j = cascode.kit_junction("pfet_01v8_lvt", "tt")
    # cjs = 7.682e-4 * sw_psd_nw_cj / 7.3802e-4 F/m2 with sw_psd_nw_cj = 7.408e-4 at tt
    assert j.cj == pytest.approx(7.682e-4 * 7.408e-4 / 7.3802e-4 * 1e-12, rel=1e-6, abs=0)
    assert j.cgdo == pytest.approx(2e-17, rel=1e-6, abs=0) and j.tnom == 30
    # the ff corner's smaller cj and thinner oxide
    ff = cascode.kit_junction("pfet_01v8_lvt", "ff")
    assert ff.cj < j.cj and ff.cgdo > j.cgdo


def test_kit_junction_errors():
    with pytest.raises(cascode.CascodeError, match="process"):
        cascode.kit_junction("pfet_01v8_lvt", "nokit")
    with pytest.raises(cascode.CascodeError, match="not read"):
        cascode.kit_junction("nokit", "tt")


def test_junction_cap_by_hand():
    # at 0 V and tnom: cj A + cjsw field + cjswg gate edge
    j = cascode.kit_junction("pfet_01v8_lvt", "tt")
    g = cascode.Geometry(1.0, 2.0, 3.0, 1)
    assert cascode.junction_cap(j, g, 0.0, j.tnom) == pytest.approx(j.cj + 2 * j.cjsw + 3 * j.cjswg, rel=1e-9, abs=0)
    # the charge moved over a swing lies between the two ends' capacitances, in either order
    lo, hi = cascode.junction_cap(j, g, 0.2, 27.0), cascode.junction_cap(j, g, 0.5, 27.0)
    for a, b in ((0.2, 0.5), (0.5, 0.2)):
        c = cascode.junction_cap(j, g, a, 27.0, b)
        assert hi < c < lo
    with pytest.raises(cascode.CascodeError, match="reverse bias"):
        cascode.junction_cap(j, g, -0.1, 27.0)


C_X_DECK = """C_x check: one unit of the I_c array with its drawn ad/pd
.lib {kit}/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
vdd vdd 0 1.0
* the gate on a replica unit at the array's unit current, held for the AC run
ig g 0 {i_unit}
xr g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 mult=1 m=1
cg g vdd 1p
vd d 0 {vd} ac 1
xm d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad={ad} pd={pd} as={ad} ps={pd} mult=1 m=1
.control
set num_threads=1
op
let capbd = @m.xm.msky130_fd_pr__pfet_01v8_lvt[capbd]
print capbd
ac lin 1 1e6 1e6
let c_drain = abs(imag(i(vd))) / (2 * 3.141592653589793 * 1e6)
print c_drain
.endc
.end
"""


def _c_x_run(tmp_path, corner, vd, i_unit=9e-9):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the C_x check needs it"
    drains, _ = cascode.array_geometry(66, 0.42)
    ad, pd = drains.per_device()
    kit = layers.kit_root("sky130A")
    (tmp_path / ".spiceinit").write_text((kit / "libs.tech" / "combined" / "spinit").read_text())
    (tmp_path / "cx.sp").write_text(C_X_DECK.format(kit=kit, process=corner["process"], temp=corner["temp"],
                                                    i_unit=i_unit, vd=vd, ad=ad, pd=pd))
    done = subprocess.run([ngspice, "-b", "cx.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    assert {"capbd", "c_drain"} <= set(figures), done.stdout[-2000:]
    return figures


@pytest.mark.parametrize("corner", [TT, FF_HOT], ids=lambda c: c["name"])
def test_c_x_formula_against_ngspice(tmp_path, corner):
    # One unit with the drawn ad/pd, drain at 0.74 V (x after a stretched half): the kit's junction
    # against the formula within 5 %, the whole drain (junction, overlap, channel) within 15 %.
    # 66 of them are the array's share of C_x; a factor of 2 is far outside either band.
    figures = _c_x_run(tmp_path, corner, 0.74)
    drains, _ = cascode.array_geometry(66, 0.42)
    one = dataclasses.replace(drains, area=drains.area / 66, field=drains.field / 66, gate_edge=drains.gate_edge / 66)
    j = cascode.kit_junction("pfet_01v8_lvt", corner["process"])
    formula = cascode.junction_cap(j, one, 1.0 - 0.74, corner["temp"])
    assert figures["capbd"] == pytest.approx(formula, rel=0.05, abs=0)
    assert figures["c_drain"] == pytest.approx(formula + j.cgdo * 0.42, rel=0.15, abs=0)
    array = cascode.c_x_bare(66, UNIT, SWITCH, corner, 0.74)
    assert array.junction + array.overlap == pytest.approx(66 * figures["c_drain"], rel=0.15, abs=0)


def test_c_x_run_fails_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="ngspice is not on PATH"):
        _c_x_run(tmp_path, TT, 0.74)


def test_c_x_parts():
    bare = cascode.c_x_bare(66, UNIT, SWITCH, TT, 0.7)
    # the row's bar: 291.33 um at 90 aF/um, an estimate
    assert bare.wiring == pytest.approx(291.33 * 90e-18, rel=1e-6, abs=0)
    assert bare.overlap == pytest.approx(66 * 2e-17 * 0.42, rel=0.01, abs=0)
    with_cascode = cascode.c_x_cascode(cascode.CASCODE, SWITCH, TT, 0.7)
    assert with_cascode.total < bare.total / 5
    y = cascode.c_y(66, UNIT, cascode.CASCODE, TT, 0.8)
    assert y.total > bare.junction + bare.wiring


def test_half_end_below_the_knee_is_the_ramp_model():
    end = cascode.half_end(I_C, 62.5e-9, C, 5e-15, 10e-15, 0.49, 0.7, 0.9, **FLOOR)
    v, x = ramp.half_cycle(I_C, C, 5e-15, 62.5e-9, 0.49, 0.7, **FLOOR)
    assert (end.peak, end.x, end.y_rise) == pytest.approx((v, x, 0.0))


def test_half_end_past_the_knee_by_hand():
    # knee 0.5 V: 50 fF * 0.5 + 5 fF * (0.54 - 0.49) = 25.25 fC of the 31.25 fC; the other 6 fC
    # lift out, x and y together: 6 fC / (50 + 5 + 10) fF = 92.3 mV.
    end = cascode.half_end(I_C, 62.5e-9, C, 5e-15, 10e-15, 0.49, 0.5, 0.9, **FLOOR)
    assert end.y_rise == pytest.approx(0.0923, rel=0.01)
    assert end.peak == pytest.approx(0.5923, rel=0.01) and end.x == pytest.approx(0.6323, rel=0.01)
    # the source runs dry at top: just below and just above the rise it would make
    assert cascode.half_end(I_C, 62.5e-9, C, 5e-15, 10e-15, 0.49, 0.5, 0.59, **FLOOR).y_rise == pytest.approx(0.09)
    assert cascode.half_end(I_C, 62.5e-9, C, 5e-15, 10e-15, 0.49, 0.5, 0.60, **FLOOR).y_rise == pytest.approx(
        0.0923, rel=0.01)
    with pytest.raises(cascode.CascodeError, match="below the knee"):
        cascode.half_end(I_C, 62.5e-9, C, 5e-15, 10e-15, 0.49, 0.5, 0.49, **FLOOR)


def test_cascode_pedestal_by_hand():
    # x at 0.6323 V onto 50 fF with the floor 0.49 V: 5 fF * 0.1423 V = 0.71 fC; y's 10 fF * 92.3 mV = 0.923 fC;
    # (0.71 + 0.923) / 50 = 32.7 mV, below the knee 0.45 V.
    end = cascode.End(0.5923, 0.6323, 0.0923)
    assert cascode.pedestal(5e-15, 10e-15, C, end, **FLOOR) == pytest.approx(0.0327, rel=0.01)
    # without y's rise it is ramp.pedestal's
    still = cascode.End(0.5923, 0.6323, 0.0)
    assert cascode.pedestal(5e-15, 10e-15, C, still, **FLOOR) == pytest.approx(
        ramp.pedestal(5e-15, C, 0.6323, **FLOOR), rel=1e-9)
    # past the knee: out and x settle together (x = out + 0.05 V), as ramp.pedestal
    big = cascode.End(0.75, 0.8, 0.0)
    assert cascode.pedestal(50e-15, 0.0, C, big, v_floor=0.2, v_switch=0.05) == pytest.approx(0.375, rel=0.01)
    with pytest.raises(cascode.CascodeError, match="C_y"):
        cascode.pedestal(5e-15, -1e-15, C, end, **FLOOR)


# Made-up parameters again: a short cascode of lower V_T0, the diode at L = 4 um
P_CASCODE = dataclasses.replace(PFET, vt0=0.2)
P_LONG = dataclasses.replace(PFET, l=4.0)


def test_bias_and_ceiling():
    b = cascode.bias(P_LONG, P_LONG, P_CASCODE, UNIT, cascode.CASCODE_DIODE, cascode.CASCODE, 0.6e-6, 66, 36e-9, VDD, 0.5)
    assert b.vcas < b.y < VDD
    assert b.v_sd_array == pytest.approx(VDD - b.y)
    assert b.saturation_margin == pytest.approx(b.v_sd_array - b.vdsat_array)
    # just inside and just past the saturation limit
    assert cascode.dataclasses.replace(b, v_sd_array=b.vdsat_array + cascode.SAT_MARGIN + 1e-4).saturated
    assert not cascode.dataclasses.replace(b, v_sd_array=b.vdsat_array + cascode.SAT_MARGIN - 1e-4).saturated
    assert cascode.ceiling(b, 0.03) == pytest.approx(b.y - b.vdsat_cascode - 0.03)
    # more current in the diode: vcas lower, y lower, more V_SD for the array (either order)
    more = cascode.bias(P_LONG, P_LONG, P_CASCODE, UNIT, cascode.CASCODE_DIODE, cascode.CASCODE, 0.6e-6, 66, 72e-9, VDD, 0.5)
    assert more.y < b.y and more.saturation_margin > b.saturation_margin
    with pytest.raises(cascode.CascodeError, match="headroom"):
        cascode.ceiling(b, b.y)
    with pytest.raises(cascode.CascodeError, match="I_b"):
        cascode.bias(P_LONG, P_LONG, P_CASCODE, UNIT, cascode.CASCODE_DIODE, cascode.CASCODE, 0.6e-6, 66, 0.0, VDD, 0.5)
    # a diode current too small to pull vcas down: y at vdd, no V_SD for the array
    with pytest.raises(cascode.CascodeError, match="no V_SD"):
        cascode.bias(P_LONG, P_LONG, PFET, UNIT, cascode.CASCODE_DIODE, cascode.CASCODE, 0.6e-6, 66, 1e-11, VDD, 0.5)


def test_figures_cascode_against_bare():
    # Made-up device parameters; the cascode's C_x' is a tenth of the bare C_x, and while the stretched
    # half (0.29 V) stays under the ceiling its pedestal is the lesser. Unclipped, y still follows x through
    # the cascode's finite V_SD and DIBL: that share is C_y dy / C_tot.
    f = cascode.figures(TT, P_LONG, PFET, P_CASCODE, P_LONG, 0.3e-6, 0.3, C, 21e6, n_c=66, unit=UNIT, switch=SWITCH,
                        v_floor=0.2, v_switch=0.03)
    assert f.c_x < f.c_x_bare / 10
    assert not f.clips and 0 < f.pedestal < f.pedestal_bare / 2
    assert f.c_x * f.dx / C < f.pedestal_bare / 5
    assert f.pedestal == pytest.approx((f.c_x * f.dx + f.c_y * f.dy) / C, rel=1e-9)
    with pytest.raises(cascode.CascodeError, match="V_floor"):
        cascode.figures(TT, P_LONG, PFET, P_CASCODE, P_LONG, 0.3e-6, 0.3, C, 21e6, n_c=66, unit=UNIT, switch=SWITCH,
                        v_floor=0.0, v_switch=0.03)
    with pytest.raises(cascode.CascodeError, match="cascode units"):
        cascode.figures(TT, P_LONG, PFET, P_CASCODE, P_LONG, 0.3e-6, 0.3, C, 21e6, n_c=66, unit=UNIT, switch=SWITCH,
                        units_b=0)


# ---- the reset overlap: x and y settle into the reset ----

# Made-up parameters: a unit of no DIBL (a flat current in saturation) and a switch of a large I_spec, deep in weak
# inversion at 0.5 uA, no DIBL: its current is I_0 exp(V_S / U_T) exactly enough for the closed form.
P_FLAT = dataclasses.replace(PFET, l=4.0, sigma=0.0, theta=0.0)
P_WEAK = dataclasses.replace(PFET, ispec=2e-2, sigma=0.0, theta=0.0)
C_X = 40e-15


def _weak_nodes():
    return cascode.nodes(P_FLAT, P_WEAK, UNIT, SWITCH, I_C, 66, VDD)


def test_rest_carries_the_array_current():
    n = _weak_nodes()
    x, y = cascode.rest(n)
    assert x == y
    assert n.through_switch(x) == pytest.approx(n.array(x), rel=1e-6)
    assert n.array(x) == pytest.approx(I_C, rel=0.01)


def test_settle_by_hand_in_weak_inversion():
    # C dV/dt = I_c (1 - exp(V / U_T)) for the excess V: tau = C U_T / I_c = 40 fF * 25.85 mV / 0.5 uA = 2.07 ns,
    # and V(t) = -U_T ln(1 - (1 - exp(-V_0 / U_T)) exp(-t / tau)).
    n = _weak_nodes()
    x_rest, _ = cascode.rest(n)
    ut = ekv.thermal_voltage(27.0)
    tau = C_X * ut / I_C
    assert cascode.time_constant(n, C_X, "x", x_rest, x_rest) == pytest.approx(tau, rel=0.02)
    for v0, t in ((0.2, 2e-9), (0.05, 4e-9)):
        x, _ = cascode.settle(n, C_X, 0.0, x_rest + v0, 0.0, t)
        hand = -ut * math.log(1 - (1 - math.exp(-v0 / ut)) * math.exp(-t / tau))
        assert x - x_rest == pytest.approx(hand, rel=0.03)
    # a factor of 2 on C_X shows: from 0.2 V over 4 ns, U_T e^-2 = 3.5 mV against U_T e^-1 = 9.5 mV
    x1, _ = cascode.settle(n, C_X, 0.0, x_rest + 0.2, 0.0, 4e-9)
    x2, _ = cascode.settle(n, 2 * C_X, 0.0, x_rest + 0.2, 0.0, 4e-9)
    assert x2 - x_rest > 2 * (x1 - x_rest)


def test_settle_edges():
    n = _weak_nodes()
    assert cascode.settle(n, C_X, 0.0, 0.7, 0.0, 0.0) == (0.7, 0.7)
    with pytest.raises(cascode.CascodeError, match="t_ov"):
        cascode.settle(n, C_X, 0.0, 0.7, 0.0, -1e-12)
    with pytest.raises(cascode.CascodeError, match="step count"):
        cascode.settle(n, C_X, 0.0, 0.7, 0.0, 1e-9, steps=0)
    with pytest.raises(cascode.CascodeError, match="C_x"):
        cascode.settle(n, 0.0, 0.0, 0.7, 0.0, 1e-9)
    with pytest.raises(cascode.CascodeError, match="node"):
        cascode.time_constant(n, C_X, "y", 0.5, 0.5)
    with pytest.raises(cascode.CascodeError, match="no y"):
        cascode.y_static(n, 0.5)


def test_settle_with_the_cascode_reaches_rest():
    b = cascode.bias(P_LONG, P_LONG, P_CASCODE, UNIT, cascode.CASCODE_DIODE, cascode.CASCODE, I_C, 66, 30e-9, VDD, 0.5)
    n = cascode.nodes(P_FLAT, P_WEAK, UNIT, SWITCH, I_C, 66, VDD, P_CASCODE, cascode.CASCODE, b.vcas)
    x_rest, y_rest = cascode.rest(n)
    assert x_rest < y_rest < VDD
    assert n.through_cascode(y_rest, x_rest) == pytest.approx(n.through_switch(x_rest), rel=1e-5)
    # y 60 mV and x 200 mV above rest: both fall, y the slower (40 fF through the cascode, 3 fF on x)
    early = cascode.settle(n, 3e-15, 40e-15, x_rest + 0.2, y_rest + 0.06, 1e-9)
    late = cascode.settle(n, 3e-15, 40e-15, x_rest + 0.2, y_rest + 0.06, 20e-9)
    assert 0 < early[1] - y_rest < 0.06 and early[0] - x_rest < 0.2
    assert late == pytest.approx((x_rest, y_rest), abs=1e-3)
    with pytest.raises(cascode.CascodeError, match="C_y"):
        cascode.settle(n, 3e-15, 0.0, x_rest, y_rest, 1e-9)


def _with_overlap(t_ov, f=21e6):
    return cascode.figures(TT, P_LONG, PFET, P_CASCODE, P_LONG, 0.3e-6, 0.3, C, f, n_c=66, unit=UNIT, switch=SWITCH,
                           v_floor=0.2, v_switch=0.03, t_ov=t_ov)


def test_figures_overlap():
    none, some = _with_overlap(0.0), _with_overlap(3e-9)
    assert some.start_delay == 3e-9 and none.start_delay == 0.0
    # each half ramps t_ov less: 0.3 uA * 3 ns / 50 fF = 18 mV off the normal peak
    assert none.normal - some.normal == pytest.approx(0.3e-6 * 3e-9 / C, rel=1e-6)
    # the overlap drains x: less pedestal, both variants; none at all with it left out is the old figure
    assert some.pedestal_bare < none.pedestal_bare and some.pedestal <= none.pedestal
    assert some.dx_bare < none.dx_bare
    assert none.dx_bare == pytest.approx(none.x_bare - none.v_floor, rel=1e-9)


def test_figures_overlap_just_inside_and_past_half_a_period():
    half = 0.5 / 21e6
    _with_overlap(half - 1e-10)
    with pytest.raises(cascode.CascodeError, match="no ramp"):
        _with_overlap(half + 1e-10)
    with pytest.raises(cascode.CascodeError, match="t_ov"):
        _with_overlap(-1e-9)
    with pytest.raises(cascode.CascodeError, match="t_ov"):
        _with_overlap(float("nan"))
