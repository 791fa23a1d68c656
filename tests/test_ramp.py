from __future__ import annotations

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
