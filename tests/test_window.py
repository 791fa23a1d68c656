from __future__ import annotations

import pytest

from osslinkcells.analysis import bias, ekv, window
from osslinkcells.analysis.window import WindowError

NS = 1e-9


# ---------------------------------------------------------------- bounds

def test_bounds_by_hand():
    # (1/2)/14 MHz = 35.714 ns; 1/18 MHz = 55.556 ns
    lo, hi = window.bounds(14e6, 18e6, 0, 0, 0)
    assert lo == pytest.approx(35.714 * NS, rel=1e-4)
    assert hi == pytest.approx(55.556 * NS, rel=1e-4)


def test_bounds_with_delta_and_delays_by_hand():
    # 0.55 / 14 MHz + 1 ns = 39.286 + 1 = 40.286 ns; 0.95 / 18 MHz - 2 ns = 52.778 - 2 = 50.778 ns
    lo, hi = window.bounds(14e6, 18e6, 0.05, 1 * NS, 2 * NS)
    assert lo == pytest.approx(40.286 * NS, rel=1e-4)
    assert hi == pytest.approx(50.778 * NS, rel=1e-4)


def test_bounds_limits():
    window.bounds(14e6, 18e6, 0.49, 0, 0)          # just inside: a sliver of a normal half
    with pytest.raises(WindowError, match="delta"):
        window.bounds(14e6, 18e6, 0.5, 0, 0)
    with pytest.raises(WindowError, match="delta"):
        window.bounds(14e6, 18e6, -0.01, 0, 0)
    with pytest.raises(WindowError, match="t_r"):
        window.bounds(14e6, 18e6, 0, -1e-12, 0)
    with pytest.raises(WindowError, match="t_d"):
        window.bounds(14e6, 18e6, 0, 0, -1e-12)
    with pytest.raises(WindowError, match="t_r"):
        window.bounds(14e6, 18e6, 0, float("nan"), 0)
    with pytest.raises(WindowError, match="positive"):
        window.bounds(0.0, 18e6, 0, 0, 0)
    with pytest.raises(WindowError, match="positive"):
        window.bounds(14e6, -18e6, 0, 0, 0)


# ---------------------------------------------------------------- predicted range

def test_f_low_f_high_by_hand():
    # 0.55 / (45 - 1) ns = 12.5 MHz; 0.95 / (45 + 2) ns = 20.213 MHz
    assert window.f_low(45 * NS, 0.05, 1 * NS) == pytest.approx(12.5e6, rel=1e-4)
    assert window.f_high(45 * NS, 0.05, 2 * NS) == pytest.approx(20.213e6, rel=1e-4)


def test_bounds_at_the_predicted_range_give_t_m():
    t_m, delta, t_r, t_d = 45 * NS, 0.05, 1 * NS, 2 * NS
    f_lo, f_hi = window.f_low(t_m, delta, t_r), window.f_high(t_m, delta, t_d)
    lo, hi = window.bounds(f_lo, f_hi, delta, t_r, t_d)
    assert lo == pytest.approx(t_m, rel=1e-12)
    assert hi == pytest.approx(t_m, rel=1e-12)


def test_f_low_needs_t_m_past_t_r():
    with pytest.raises(WindowError, match="t_r"):
        window.f_low(1 * NS, 0.0, 1 * NS)
    with pytest.raises(WindowError, match="t_r"):
        window.f_low(0.5 * NS, 0.0, 1 * NS)
    assert window.f_low(1.001 * NS, 0.0, 1 * NS) > 0


# ---------------------------------------------------------------- margin and shares

@pytest.mark.parametrize("t_m, expected", [(42 * NS, 2 * NS), (47 * NS, 3 * NS), (38 * NS, -2 * NS), (52 * NS, -2 * NS)])
def test_margin_is_the_lesser_side(t_m, expected):
    # window 40 to 50 ns: near the lower bound, near the upper, and outside on each side
    assert window.margin(t_m, 40 * NS, 50 * NS) == pytest.approx(expected, rel=1e-9)


def test_shares_by_hand():
    s = window.shares(14e6, 18e6, [44 * NS, 46 * NS, 45 * NS], 0.05, 1 * NS, 2 * NS)
    # window 55.556 - 35.714 = 19.841 ns; delta 0.05/14 MHz + 0.05/18 MHz = 3.571 + 2.778 = 6.349 ns
    assert s.window == pytest.approx(19.841 * NS, rel=1e-4)
    assert s.spread == pytest.approx(2 * NS, rel=1e-9)
    assert s.delta == pytest.approx(6.349 * NS, rel=1e-4)
    assert s.left == pytest.approx((19.841 - 2 - 6.349 - 1 - 2) * NS, rel=1e-3)
    assert s.tightest() == "delta"


def test_tightest_in_both_orders():
    # the t_M spread biggest, then t_d biggest
    assert window.Shares(20 * NS, 6 * NS, 1 * NS, 1 * NS, 3 * NS).tightest() == "t_M spread"
    assert window.Shares(20 * NS, 3 * NS, 1 * NS, 1 * NS, 6 * NS).tightest() == "t_d"
    assert window.Shares(20 * NS, 1 * NS, 1 * NS, 5 * NS, 2 * NS).tightest() == "t_r"


def test_shares_without_t_m_raises():
    with pytest.raises(WindowError, match="no t_M"):
        window.shares(14e6, 18e6, [], 0.0, 0.0, 0.0)


# ---------------------------------------------------------------- locked limits

def test_range_limits_from_the_locked_file():
    assert window.range_limits() == (pytest.approx(14e6), pytest.approx(18e6))
    assert window.range_limits(stretch=True) == (pytest.approx(11e6), pytest.approx(21e6))


ROWS = """
[[spec]]
name = "f_low_mhz"
max = 14

[[spec]]
name = "f_high_mhz"
min = 18
"""


def test_range_limits_of_a_written_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(ROWS.replace("max = 14", "max = 13"))
    assert window.range_limits(path) == (pytest.approx(13e6), pytest.approx(18e6))


def test_range_limits_missing_file(tmp_path):
    with pytest.raises(WindowError, match="missing"):
        window.range_limits(tmp_path / "nothing.toml")


@pytest.mark.parametrize("text, stretch", [
    (ROWS.replace('name = "f_high_mhz"', 'name = "f_top_mhz"'), False),   # a row missing
    (ROWS.replace("max = 14", "min = 14"), False),                        # the limit on the wrong side
    (ROWS.replace("max = 14", 'max = "fourteen"'), False),                # not a number
    (ROWS, True),                                                         # no stretch rows
    ("kind = \"analog\"\n", False),                                       # no rows at all
])
def test_range_limits_lacking_rows(tmp_path, text, stretch):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(WindowError, match="f_low_mhz"):
        window.range_limits(path, stretch=stretch)


def test_range_limits_garbled_toml(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = f_low_mhz\n")
    with pytest.raises(WindowError, match="TOML"):
        window.range_limits(path)


@pytest.mark.parametrize("text", ['spec = "f_low_mhz"\n', "spec = 14\n", "spec = [14, 18]\n"])
def test_range_limits_spec_not_tables(tmp_path, text):
    """Valid TOML whose spec is not a list of tables is garbled input: WindowError, not a
    TypeError or AttributeError from inside the reader."""
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(WindowError):
        window.range_limits(path)


# ---------------------------------------------------------------- delays

def test_gate_delay_and_recovery_by_hand():
    # 10 fF * 0.5 V / 1 uA = 5 ns; 5 fF * 0.5 V / 0.1 uA = 25 ns
    assert window.gate_delay(10e-15, 1e-6, 1.0) == pytest.approx(5 * NS, rel=1e-9)
    assert window.t_recover(5e-15, 0.1e-6, 1.0) == pytest.approx(25 * NS, rel=1e-9)
    # vdd/2, not vdd: at 0.8 V, 4 ns
    assert window.gate_delay(10e-15, 1e-6, 0.8) == pytest.approx(4 * NS, rel=1e-9)


def test_no_drive_raises():
    with pytest.raises(WindowError, match="no drive"):
        window.gate_delay(10e-15, 0.0, 1.0)
    with pytest.raises(WindowError, match="no drive"):
        window.gate_delay(10e-15, -1e-9, 1.0)
    with pytest.raises(WindowError, match="pull-up"):
        window.t_recover(5e-15, 0.0, 1.0)


def test_c_gate_and_on_current_by_hand():
    # 8 fF/um2 * 0.42 um * 0.35 um = 1.176 fF
    assert window.c_gate(8e-15, 0.42, 0.35) == pytest.approx(1.176e-15, rel=1e-9)
    # A made-up device in strong inversion, no DIBL or mobility term, W/L = 2, at V_GS = 1 V,
    # V_DS = 0.5 V: V_P = (1 - 0.4) / 1.2 = 0.5 V; x_f = V_P / (2 U_T) = 0.5 / 0.05173 = 9.666, so
    # i_f = ln^2(1 + e^9.666) = 93.43; x_r = (V_P - V_DS) / (2 U_T) = 0, so i_r = ln^2 2 = 0.480;
    # I = 1e-7 * 2 * (93.43 - 0.48) = 18.59 uA.
    p = ekv.Params("nfet_01v8_lvt", 0.5, "made_up", 27.0, 0.4, 1.2, 1e-7, 0.0, 0.0)
    assert window.on_current(p, 1.0, 1.0) == pytest.approx(18.59e-6, rel=0.002)


def test_clinv_fall_needs_a_rising_ramp():
    n = ekv.Params("nfet_01v8_lvt", 0.35, "made_up", 27.0, 0.4, 1.4, 2e-7, 0.0, 0.0)
    p = ekv.Params("pfet_01v8_lvt", 0.35, "made_up", 27.0, 0.4, 1.4, 0.8e-7, 0.0, 0.0)
    c = bias.Clinv(n, 0.42, p, 0.42, p, 0.42)
    with pytest.raises(WindowError, match="rise"):
        window.clinv_fall(c, 0.2e-6, 0.4, 0.0, 3e-15, 1.0)
    with pytest.raises(WindowError, match="rise"):
        window.clinv_fall(c, 0.2e-6, 0.4, -1e7, 3e-15, 1.0)


# ---------------------------------------------------------------- the in-run V_M

def _made_up_clinv() -> bias.Clinv:
    n = ekv.Params("nfet_01v8_lvt", 0.35, "made_up", 27.0, 0.4, 1.4, 2e-7, 0.0, 0.0)
    p = ekv.Params("pfet_01v8_lvt", 0.35, "made_up", 27.0, 0.4, 1.4, 0.8e-7, 0.0, 0.0)
    return bias.Clinv(n, 0.42, p, 0.84, p, 0.42)


def test_v_m_in_run_is_the_dc_trip_plus_the_ramp_over_the_fall():
    c = _made_up_clinv()
    v_m = bias.clinv_trip(c, 0.15e-6)
    slope, c_out = 11.4e6, 3e-15
    in_run = window.v_m_in_run(c, 0.15e-6, v_m, slope, c_out, 1.0)
    assert in_run == pytest.approx(v_m + slope * window.clinv_fall(c, 0.15e-6, v_m, slope, c_out, 1.0), rel=1e-12)
    assert in_run > v_m
    # a faster ramp and a heavier out both carry the ramp further past the DC trip
    assert window.v_m_in_run(c, 0.15e-6, v_m, 2 * slope, c_out, 1.0) > in_run
    assert window.v_m_in_run(c, 0.15e-6, v_m, slope, 2 * c_out, 1.0) > in_run


def test_v_m_in_run_limits():
    c = _made_up_clinv()
    window.v_m_in_run(c, 0.15e-6, 0.999, 11.4e6, 3e-15, 1.0)           # just under vdd
    window.v_m_in_run(c, 0.15e-6, 0.45, 11.4e6, 1e-18, 1.0)            # the least load
    with pytest.raises(WindowError, match="under vdd"):
        window.v_m_in_run(c, 0.15e-6, 1.0, 11.4e6, 3e-15, 1.0)
    with pytest.raises(WindowError, match="C_out"):
        window.v_m_in_run(c, 0.15e-6, 0.45, 11.4e6, 0.0, 1.0)
    with pytest.raises(WindowError, match="V_M"):
        window.v_m_in_run(c, 0.15e-6, float("nan"), 11.4e6, 3e-15, 1.0)
    with pytest.raises(WindowError, match="V_M"):
        window.v_m_in_run(c, 0.15e-6, -0.01, 11.4e6, 3e-15, 1.0)
    with pytest.raises(WindowError, match="rise"):
        window.v_m_in_run(c, 0.15e-6, 0.45, 0.0, 3e-15, 1.0)


# The clinv bench's circuit (limiter diode at I_lim, one inv load) on a linear ramp at the tt_27c slope
# of the hand analysis report (I_c 595 nA into C_tot 52.3 fF: 11.4 mV/ns) from 0 V.
SLOPE = 595e-9 / 52.3e-15
RAMP_DECK = """clinv in-run V_M check, tt 27 C
.lib {kit}/libs.tech/combined/sky130.lib.spice tt
.temp 27
{clinv}
{inv}
vdd vdd 0 1.0
vin in 0 pwl(0 0 5n 0 {t_top:.6g} 1.0)
ilim vbias 0 {i_lim:g}
{diode}
xdut in out vbias vdd 0 clinv
xload out j vdd 0 inv
.control
set num_threads=1
tran 10p {t_end:.6g}
meas tran v_m_run_v find v(in) when v(out)=0.5 fall=1
dc vin 0 1.0 1m
meas dc v_m_v when v(out)=0.5 fall=1
.endc
.end
"""


def test_v_m_in_run_against_ngspice(tmp_path, table):
    import re
    import shutil
    import subprocess

    from osslinkcells import sizes as sizing
    from osslinkcells.analysis import fit
    from osslinkcells.netlist import render
    from osslinkcells.tech import kit_root, passives

    assert shutil.which("ngspice"), "ngspice is not on PATH: the in-run V_M check needs it"
    sizes = sizing.load()
    clinv, inv = sizes["clinv"], sizes["inv"]
    i_lim = clinv["i_lim_na"] * 1e-9
    t_top = 5e-9 + 1.0 / SLOPE
    shutil.copyfile(kit_root() / "libs.tech" / "combined" / "spinit", tmp_path / ".spiceinit")
    (tmp_path / "ramp.sp").write_text(RAMP_DECK.format(
        kit=kit_root(), clinv=render.render("clinv", sizes), inv=render.render("inv", sizes), t_top=t_top,
        t_end=t_top + 10e-9, i_lim=i_lim, diode=render.mos("xmb", "vbias", "vbias", "vdd", "vdd", clinv["lim"])))
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice exited {done.returncode}: {log[-2000:]}"
    found = dict(re.findall(r"^(v_m\w*_v)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(found) == {"v_m_run_v", "v_m_v"}, f"ngspice measured {found}: {log[-2000:]}"
    design = bias.Design(wn=clinv["n"].w, ln=clinv["n"].l, wp=clinv["p"].w, lp=clinv["p"].l,
                         wlim=clinv["lim"].w, llim=clinv["lim"].l)
    c = bias.clinv_at(design, "tt_27c", table)
    v_m = bias.clinv_trip(c, i_lim, 1.0)
    # out carries the inv's gates only: no wiring or junctions in this run
    c_out = sum(window.c_gate(passives.gate_cap_per_um2(size.model), size.w, size.l) for size in inv.values())
    in_run = window.v_m_in_run(c, i_lim, v_m, SLOPE, c_out, 1.0)
    # 10 mV: the offset above the DC trip is about 65 mV; half of C_out or of the slope moves it by 18 mV
    assert in_run == pytest.approx(float(found["v_m_run_v"]), abs=0.010)
    assert in_run - v_m == pytest.approx(float(found["v_m_run_v"]) - float(found["v_m_v"]), abs=0.010)


def test_bounds_in_run_lowers_only_the_least_t_m():
    lo, hi = window.bounds(16e6, 16e6, 0.01, 0.5e-9, 8e-9)
    lo_run, hi_run = window.bounds_in_run(16e6, 16e6, 0.01, 0.5e-9, 8e-9, 7e-9)
    assert lo_run == pytest.approx(lo - 7e-9)
    assert hi_run == hi
    assert window.bounds_in_run(16e6, 16e6, 0.01, 0.5e-9, 8e-9, 0.0) == (lo, hi)
    with pytest.raises(window.WindowError):
        window.bounds_in_run(16e6, 16e6, 0.01, 0.5e-9, 8e-9, -1e-12)
