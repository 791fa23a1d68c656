from __future__ import annotations

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from osslinkcells.analysis import bias, ekv, fit
from osslinkcells.analysis.bias import BiasError

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# Made-up devices (not a fit): round numbers, no DIBL, no mobility term.
N = ekv.Params(NFET, 0.35, "made_up", 27.0, 0.40, 1.4, 2e-7, 0.0, 0.0)
P = ekv.Params(PFET, 0.35, "made_up", 27.0, 0.40, 1.4, 0.8e-7, 0.0, 0.0)
LIM = ekv.Params(PFET, 1.0, "made_up", 27.0, 0.40, 1.4, 0.8e-7, 0.0, 0.0)


def _kit_tc() -> tuple[float, float]:
    """tc1, tc2 of the kit's poly body, parsed here from its model file."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the tests need the sky130A kit"
    text = (Path(root) / "sky130A/libs.tech/combined/continuous/models_resistors.spice").read_text()
    tc1 = float(re.search(r"^\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text, re.M)[1])
    tc2 = float(re.search(r"^\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text, re.M)[1])
    return tc1, tc2


# ---------------------------------------------------------------- solvers

def test_bisect_by_hand_and_without_a_sign_change():
    assert bias._bisect(lambda x: x * x - 2.0, 0.0, 2.0, "root of two") == pytest.approx(math.sqrt(2), abs=1e-12)
    # falling function: the root all the same
    assert bias._bisect(lambda x: 2.0 - x * x, 0.0, 2.0, "root of two") == pytest.approx(math.sqrt(2), abs=1e-12)
    with pytest.raises(BiasError, match="made-up bracket"):
        bias._bisect(lambda x: x + 1.0, 0.0, 1.0, "made-up bracket")
    with pytest.raises(BiasError, match="made-up bracket"):
        bias._bisect(lambda x: -x - 1.0, 0.0, 1.0, "made-up bracket")


def test_spread_in_both_orders():
    # (3 - 1) / (3 + 1) = 0.5
    assert bias.spread([1.0, 3.0]) == (1.0, 3.0, pytest.approx(0.5))
    assert bias.spread([3.0, 1.0]) == (1.0, 3.0, pytest.approx(0.5))
    assert bias.spread([2.0, 3.0, 1.0]) == bias.spread([1.0, 2.0, 3.0])
    with pytest.raises(BiasError, match="no values"):
        bias.spread([])


def test_diode_vgs_in_weak_inversion_by_hand():
    # V_DS = V_GS, source and bulk at 0, W/L = 1, V_T0 = 0.6 V, n = 1.5, I_spec = 100 nA, 27 C.
    # U_T = k 300.15 K / q = 25.865 mV; I = 10 pA is i_f = 1e-4 (i_r/i_f = e^(-V/U_T) < 1e-4).
    # Weak inversion: V_GS = V_T0 + n U_T ln(I / I_spec) = 0.6 - 1.5 * 0.025865 * 9.2103 = 0.24266 V.
    # The exact inverse of ln^2(1 + e^x): V_GS = V_T0 + 2 n U_T ln(e^sqrt(i_f) - 1)
    #   = 0.6 + 2 * 1.5 * 0.025865 * ln(0.0100502) = 0.6 - 0.077595 * 4.60020 = 0.24304 V.
    d = ekv.Params(NFET, 1.0, "made_up", 27.0, 0.60, 1.5, 1e-7, 0.0, 0.0)
    v = bias.diode_vgs(d, 1.0, 1e-11)
    assert v == pytest.approx(0.24304, abs=0.05e-3)
    assert v == pytest.approx(0.24266, abs=2e-3)
    # Twice the current is n U_T ln 2 = 26.9 mV more.
    assert bias.diode_vgs(d, 1.0, 2e-11) - v == pytest.approx(1.5 * d.ut * math.log(2), rel=0.01)
    # Twice the width carries it at n U_T ln 2 less.
    assert v - bias.diode_vgs(d, 2.0, 1e-11) == pytest.approx(1.5 * d.ut * math.log(2), rel=0.01)


# ---------------------------------------------------------------- V_M

def test_clinv_trip_rises_with_the_limiter_current():
    c = bias.Clinv(N, 0.42, P, 0.42, LIM, 0.42)
    low, high = bias.clinv_trip(c, 0.1e-6), bias.clinv_trip(c, 0.3e-6)
    assert high > low


def test_clinv_trip_falls_with_a_wider_nfet():
    narrow = bias.clinv_trip(bias.Clinv(N, 0.42, P, 0.42, LIM, 0.42), 0.2e-6)
    wide = bias.clinv_trip(bias.Clinv(N, 1.0, P, 0.42, LIM, 0.42), 0.2e-6)
    assert wide < narrow


def test_clinv_trip_by_hand_with_a_strong_inverter_pfet():
    # A wide inverter pfet and a wide limiter (its V_SD well above V_DSsat): the pull-up is the
    # limiter's mirror of i_lim, so the nfet carries i_lim at the trip: V_M = V_GS(n, i_lim, V_DS = 0.5 V).
    # Twice the current would move V_M by n U_T ln 2 = 25 mV; 5 mV catches it.
    c = bias.Clinv(N, 0.42, P, 2.0, LIM, 4.0)
    for i_lim in (0.1e-6, 0.2e-6):
        assert bias.clinv_trip(c, i_lim) == pytest.approx(ekv.vgs_at(N, 0.42, i_lim, 0.5), abs=5e-3)


def test_current_b_is_vgs_over_r():
    m1 = ekv.Params(NFET, 0.35, "made_up", 27.0, 0.40, 1.4, 2e-7, 0.03, 0.5)
    r = 2e6
    i = bias.current_b(m1, 0.42, r, 0.5)
    assert i * r == pytest.approx(ekv.vgs_at(m1, 0.42, i, 0.5), rel=1e-6)
    # about 0.2 uA: a V_GS near 0.4 V over 2 MOhm
    assert 0.1e-6 < i < 0.3e-6
    # a greater R gives less current
    assert bias.current_b(m1, 0.42, 2 * r, 0.5) < i


# ---------------------------------------------------------------- schemes on the committed fit

def test_scheme_b_spreads_less_than_scheme_a(table, corners):
    """Scheme (b) refers I to the clinv nfet's own V_GS, so V_M / I_c is nearly process-free;
    (a)'s weak-inversion I = n U_T ln(K) / R does not track V_M. A swap of the schemes fails here."""
    d = bias.Design()
    typ, fast = corners["tt_27c"], corners["ff_0c"]
    free_b = bias.calibrate(d, "b", typ, table)
    # (a) at a fixed R near its calibration (n U_T ln 4 / 0.2 uA is about 250 kOhm): its calibration
    # nests three bisections and takes minutes; the spread does not hinge on R's exact value.
    free_a = 250e3
    b = [bias.t_m(d, "b", c, table, free_b).t_m for c in (typ, fast)]
    a = [bias.t_m(d, "a", c, table, free_a).t_m for c in (typ, fast)]
    spread_b, spread_a = bias.spread(b)[2], bias.spread(a)[2]
    assert spread_b < spread_a
    # (b)'s t_M follows R C: at ff the kit narrows the poly (sw_polycd), which raises
    # res_high_po by about 3.5 % (passives.model_resistance), so half of that, not less.
    assert spread_b < 0.02


def test_calibrated_scheme_b_gives_i_ref_at_the_typical_corner(table, corners):
    d = bias.Design()
    typ = corners["tt_27c"]
    point = bias.t_m(d, "b", typ, table, bias.calibrate(d, "b", typ, table))
    assert point.i_ref == pytest.approx(d.i_ref, rel=1e-3)
    assert point.i_c == pytest.approx(d.k * d.i_ref, rel=1e-3)
    # t_M = C_tot V_M / I_c
    assert point.t_m == pytest.approx(point.c_tot * point.v_m / point.i_c, rel=1e-12)


def test_unknown_scheme_raises(table, corners):
    d = bias.Design()
    with pytest.raises(BiasError, match="'d'"):
        bias.t_m(d, "d", corners["tt_27c"], table, 1e6)
    with pytest.raises(BiasError, match="'d'"):
        bias.calibrate(d, "d", corners["tt_27c"], table)
    with pytest.raises(BiasError, match="C_s"):
        bias.t_m(d, "c", corners["tt_27c"], table, 1.0)


def test_typical_is_the_first_and_none_raises():
    assert bias.typical([{"name": "tt_27c"}, {"name": "ss_0c"}])["name"] == "tt_27c"
    with pytest.raises(BiasError, match="no corners"):
        bias.typical([])


# ---------------------------------------------------------------- passives of the design

def test_resistance_by_hand():
    # Design.resistance follows the kit's device as ngspice simulates it
    # (passives.model_resistance, held to ngspice in tests/test_passives.py): a
    # 20 um res_high_po segment at W = 0.35 um gave 20862 Ohm at 27 C and 21740 Ohm
    # at 100 C in ngspice (tt), a ratio of 1.04209; its head carries no tc.
    d = bias.Design(xhigh_share=0.0)
    assert d.resistance(1e6, 27.0) == pytest.approx(1e6, rel=1e-12)
    assert d.resistance(1e6, 100.0) == pytest.approx(1e6 * 21740 / 20862, rel=2e-4)


def test_resistance_corners_in_their_sense():
    for share in (0.0, 0.3, 1.0):
        d = bias.Design(xhigh_share=share)
        assert d.resistance(1e6, 27.0, "high") > d.resistance(1e6, 27.0) > d.resistance(1e6, 27.0, "low")
    # res_high_po rises with temperature; res_xhigh_po, whose body is an r = {...}
    # line, takes no temperature coefficient in ngspice (passives.model_resistance).
    assert bias.Design(xhigh_share=0.0).resistance(1e6, 100.0) > 1e6
    assert bias.Design(xhigh_share=1.0).resistance(1e6, 100.0) == pytest.approx(1e6, rel=1e-9)


def test_resistor_length_and_c_tot_by_hand():
    d = bias.Design()
    # 1 MOhm of res_high_po at 0.35 um: 325 / 0.35 = 928.57 Ohm/um, times factor(27 C) = 0.998469: 1078.6 um
    lengths = d.resistor_um(1e6)
    assert lengths["res_high_po"] == pytest.approx(1078.6, rel=1e-3)
    assert lengths["res_xhigh_po"] == 0.0
    # 5 units of 2 x 2 um at 2 fF/um2 with dw 0.15 um: 5 * 9.245 fF + 5 fF = 51.225 fF
    assert d.c_tot() == pytest.approx(51.225e-15, rel=1e-3, abs=0)


# ---------------------------------------------------------------- V_M against the clinv bench

CASES = Path(__file__).parent / "cases" / "clinv_vm"
V_M_BAND = 0.010


def _bench_v_m(path: Path, names: list[str]) -> tuple[dict, dict[str, float]]:
    """(the clinv sizes, V_M per corner) of a bench case; a missing file, corner or size, or a value
    that is not a voltage inside the supply, raises."""
    if not path.is_file():
        raise BiasError(f"bench case {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BiasError(f"{path} is not valid TOML: {error}") from error
    sizes, found = data.get("clinv"), data.get("v_m_v")
    if not isinstance(sizes, dict) or set(sizes) != {"n", "p", "lim", "i_lim_na"}:
        raise BiasError(f"{path}: [clinv] must give n, p, lim and i_lim_na")
    if not isinstance(found, dict) or set(found) != set(names):
        raise BiasError(f"{path}: [v_m_v] has corners {sorted(found or {})}, not {sorted(names)}")
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1.0:
            raise BiasError(f"{path}: V_M at {name} = {value!r} is not a voltage inside the supply")
    return sizes, {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def bench_v_m(corners):
    return _bench_v_m(CASES / "bench_v_m.toml", list(corners))


def test_bench_case_is_of_the_drawn_clinv(bench_v_m):
    """The case's devices are the drawn clinv's; its I_lim is its own (the model is run at it): the bench at
    the committed I_lim is the second simulation's (design/second/cells.toml)."""
    from osslinkcells import sizes as sizing
    clinv = sizing.load()["clinv"]
    sizes, _ = bench_v_m
    for name in ("n", "p", "lim"):
        assert sizes[name] == [clinv[name].w, clinv[name].l], f"the bench case is of another {name}: rerun the bench"


def test_v_m_within_10_mv_of_the_clinv_bench_at_every_corner(table, corners, bench_v_m):
    sizes, found = bench_v_m
    design = bias.Design(wn=sizes["n"][0], ln=sizes["n"][1], wp=sizes["p"][0], lp=sizes["p"][1],
                         wlim=sizes["lim"][0], llim=sizes["lim"][1])
    errors = {}
    for corner in corners.values():
        v_m = bias.clinv_trip(bias.clinv_at(design, corner["name"], table), sizes["i_lim_na"] * 1e-9, corner["vdd"])
        errors[corner["name"]] = v_m - found[corner["name"]]
    assert max(abs(e) for e in errors.values()) < V_M_BAND, {k: round(e * 1e3, 1) for k, e in errors.items()}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("tt_0c = 0.49828\n", ""), "corners"),
    (lambda t: t.replace("tt_0c = 0.49828", "tt_0c = 0.4982B"), "not valid TOML"),
    (lambda t: t.replace("tt_0c = 0.49828", 'tt_0c = "0.49828"'), "not a voltage"),
    (lambda t: t.replace("tt_0c = 0.49828", "tt_0c = 1.0"), "not a voltage"),
    (lambda t: t.replace("i_lim_na = 150.0\n", ""), "i_lim_na"),
])
def test_bench_case_missing_or_garbled(tmp_path, corners, edit, message):
    path = tmp_path / "bench_v_m.toml"
    path.write_text(edit((CASES / "bench_v_m.toml").read_text()))
    with pytest.raises(BiasError, match=message):
        _bench_v_m(path, list(corners))
    with pytest.raises(BiasError, match="missing"):
        _bench_v_m(tmp_path / "none.toml", list(corners))


def test_bench_case_just_inside_the_supply(tmp_path, corners):
    path = tmp_path / "bench_v_m.toml"
    path.write_text((CASES / "bench_v_m.toml").read_text().replace("tt_0c = 0.49828", "tt_0c = 0.99999"))
    assert _bench_v_m(path, list(corners))[1]["tt_0c"] == 0.99999


def test_clinv_at_takes_each_device_at_its_drawn_width(tmp_path):
    """A table holding the clinv's devices only at their drawn widths serves it; one without the
    inverter pfet's 0.84 um raises, never falling back to the 1 um fit."""
    text = fit.TABLE.read_text().splitlines()
    keep = [f"{NFET},0.35,0.42,tt_27c,", f"{PFET},0.35,0.84,tt_27c,", f"{PFET},1,0.42,tt_27c,"]
    rows = [line for line in text[2:] if any(line.startswith(k) for k in keep)]
    assert len(rows) == 3
    path = tmp_path / "device_fit.csv"
    path.write_text("\n".join(text[:2] + rows) + "\n")
    design = bias.Design(wn=0.42, ln=0.35, wp=0.84, lp=0.35, wlim=0.42, llim=1.0)
    c = bias.clinv_at(design, "tt_27c", fit.load(path))
    assert (c.wn, c.wp, c.wlim) == (0.42, 0.84, 0.42)
    path.write_text("\n".join(text[:2] + rows[:1] + rows[2:]) + "\n")
    with pytest.raises(fit.FitError, match="W=0.84 um"):
        bias.clinv_at(design, "tt_27c", fit.load(path))


def test_one_micron_fit_misses_the_bench(table, corners, bench_v_m):
    """The clinv's devices taken from the 1 um fit (as before the widths) put V_M 12 to 33 mV high:
    the band above catches that."""
    sizes, found = bench_v_m
    errors = []
    for corner in corners.values():
        p = {name: fit.params(model, sizes[name][1], corner["name"], table, w=1.0)
             for name, model in (("n", NFET), ("p", PFET), ("lim", PFET))}
        c = bias.Clinv(p["n"], sizes["n"][0], p["p"], sizes["p"][0], p["lim"], sizes["lim"][0])
        errors.append(bias.clinv_trip(c, sizes["i_lim_na"] * 1e-9, corner["vdd"]) - found[corner["name"]])
    assert min(errors) > 0 and max(errors) > 3 * V_M_BAND
