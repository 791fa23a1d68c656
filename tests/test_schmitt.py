import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from osslinkcells.analysis import ekv, fit, schmitt
from osslinkcells.netlist import render
from osslinkcells.primitives.mos import MosSize
from conftest import CASES

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# Input devices 1 um2 each, feedback devices at the narrowest finger
SIZES = {"n1": MosSize(N, 1.0, 1.0), "n2": MosSize(N, 1.0, 1.0), "n3": MosSize(N, 0.42, 0.5),
         "p1": MosSize(P, 1.0, 1.0), "p2": MosSize(P, 1.0, 1.0), "p3": MosSize(P, 0.42, 0.5)}
CORNER = "tt_27c"
BAND_V = 0.040


def made_up(n_ispec=3e-7, p_ispec=3e-7, feedback_ispec=3e-7):
    """Made-up Params, the same equation for both kinds unless told: (model, l) -> Params."""
    table = {}
    for model, ispec in ((N, n_ispec), (P, p_ispec)):
        table[(model, 1.0)] = ekv.Params(model, 1.0, "made_up", 27.0, 0.45, 1.3, ispec, 0.02, 0.1)
        table[(model, 0.5)] = ekv.Params(model, 0.5, "made_up", 27.0, 0.45, 1.3, feedback_ispec, 0.02, 0.1)
    return lambda model, l, w=None: table[(model, l)]


# ---------------------------------------------------------------- duty error by hand

def test_duty_error_by_hand():
    # V_H 0.6, V_L 0.4, bias 0.5, A 0.2: h = (0.6 - 0.5)/0.2 = 0.5, l = -0.5,
    # asin(0.5) + asin(-0.5) = pi/6 - pi/6 = 0, so delta = 0.
    assert schmitt.duty_error(0.6, 0.4, 0.5, 0.2) == pytest.approx(0.0, abs=1e-6)
    # Bias 0.55: h = 0.25, l = -0.75; asin(0.25) = 0.252680, asin(-0.75) = -0.848062,
    # sum -0.595382, / 2 pi = -0.094758.
    assert schmitt.duty_error(0.6, 0.4, 0.55, 0.2) == pytest.approx(-0.094758, abs=1e-6)


def test_bias_above_centre_shortens_bpsk_high():
    """bpsk is inverted: a bias above the centre keeps sin above V_H longer, so
    bpsk is low longer and its high duty falls (delta < 0); below, it rises."""
    assert schmitt.duty_error(0.6, 0.4, 0.55, 0.2) < 0
    assert schmitt.duty_error(0.6, 0.4, 0.45, 0.2) > 0
    assert schmitt.duty_error(0.6, 0.4, 0.45, 0.2) == pytest.approx(-schmitt.duty_error(0.6, 0.4, 0.55, 0.2))


def test_delays_add_their_difference_times_f():
    # A fall 3 ns later than the rise lengthens bpsk's high by 3 ns: 3e-9 * 16e6 = 0.048.
    base = schmitt.duty_error(0.6, 0.4, 0.55, 0.2)
    assert schmitt.duty_error(0.6, 0.4, 0.55, 0.2, t_rise=2e-9, t_fall=5e-9) == pytest.approx(base + 0.048)
    assert schmitt.duty_error(0.6, 0.4, 0.55, 0.2, t_rise=5e-9, t_fall=2e-9) == pytest.approx(base - 0.048)


# ---------------------------------------------------------------- least amplitude

@pytest.mark.parametrize("bias, least", [(0.58, 0.18), (0.43, 0.17)])
def test_least_amplitude_picks_the_farther_trip_point(bias, least):
    """Nearer V_H the distance to V_L decides, nearer V_L the distance to V_H."""
    assert schmitt.least_amplitude(0.6, 0.4, bias) == pytest.approx(least)


@pytest.mark.parametrize("bias", [0.58, 0.43])
def test_amplitude_just_under_the_least_raises(bias):
    least = schmitt.least_amplitude(0.6, 0.4, bias)
    with pytest.raises(ValueError, match="does not toggle"):
        schmitt.duty_error(0.6, 0.4, bias, least - 1e-3)
    schmitt.duty_error(0.6, 0.4, bias, least)
    schmitt.duty_error(0.6, 0.4, bias, least + 1e-3)


def test_trip_points_in_the_wrong_order_raise():
    with pytest.raises(ValueError, match="above"):
        schmitt.least_amplitude(0.4, 0.6, 0.5)
    with pytest.raises(ValueError, match="positive"):
        schmitt.duty_error(0.6, 0.4, 0.5, 0.0)


# ---------------------------------------------------------------- servos

def test_servo_with_equal_delays_sits_at_the_centre():
    assert schmitt.servo_bias(0.6, 0.4) == pytest.approx(0.5)
    assert schmitt.servo_bias(0.62, 0.38, 0.3) == pytest.approx(0.5, abs=1e-9)
    assert schmitt.servo_bias(0.65, 0.41, 0.3, t_rise=1e-9, t_fall=1e-9) == pytest.approx(0.53, abs=1e-9)


def test_servo_with_unequal_delays_drives_delta_to_zero():
    # A late fall lengthens bpsk's high; the servo answers with a bias above the centre.
    v_bias = schmitt.servo_bias(0.6, 0.4, 0.2, t_rise=1e-9, t_fall=3e-9)
    assert v_bias > 0.5
    assert schmitt.duty_error(0.6, 0.4, v_bias, 0.2, t_rise=1e-9, t_fall=3e-9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError, match="amplitude"):
        schmitt.servo_bias(0.6, 0.4, t_rise=1e-9, t_fall=3e-9)


def test_rc_servo_settles_at_bpsk_mean_between_half_supply_and_centre():
    v_h, v_l, amplitude = 0.66, 0.42, 0.3          # centre 0.54, 40 mV above vdd/2
    v_bias = schmitt.rc_servo_bias(v_h, v_l, amplitude)
    delta = schmitt.duty_error(v_h, v_l, v_bias, amplitude)
    assert v_bias == pytest.approx(1.0 * (0.5 + delta), abs=1e-9)
    assert 0.5 < v_bias < 0.54
    assert 0 < delta < schmitt.duty_error(v_h, v_l, 0.5, amplitude)


def test_no_bias_toggles_under_half_the_hysteresis():
    with pytest.raises(ValueError, match="half the hysteresis"):
        schmitt.servo_bias(0.6, 0.4, 0.099)
    with pytest.raises(ValueError, match="half the hysteresis"):
        schmitt.rc_servo_bias(0.6, 0.4, 0.099)


# ---------------------------------------------------------------- sizes and params

@pytest.mark.parametrize("name", schmitt.INPUTS)
def test_input_device_gate_area_limit(name):
    model = N if name.startswith("n") else P
    sizes = dict(SIZES, **{name: MosSize(model, 0.99, 1.0)})
    with pytest.raises(ValueError, match="0.99 um2"):
        schmitt.check_sizes(sizes)
    schmitt.check_sizes(dict(SIZES, **{name: MosSize(model, 1.0, 1.0)}))
    # Two fingers of 0.5 um2 make 1 um2.
    schmitt.check_sizes(dict(SIZES, **{name: MosSize(model, 0.5, 1.0, 2)}))


def test_sizes_missing_or_of_the_wrong_kind_raise():
    with pytest.raises(ValueError, match="n3"):
        schmitt.check_sizes({k: v for k, v in SIZES.items() if k != "n3"})
    with pytest.raises(ValueError, match="nfet_01v8_lvt"):
        schmitt.check_sizes(dict(SIZES, n1=MosSize(P, 1.0, 1.0)))
    with pytest.raises(ValueError, match="0.3"):
        schmitt.check_sizes(dict(SIZES, n3=MosSize(N, 0.42, 0.3)))


def test_params_of_another_length_or_corner_raise():
    right = made_up()
    wrong_l = lambda model, l, w=None: right(model, 1.0)
    with pytest.raises(ValueError, match="L=1"):
        schmitt.trip_points(SIZES, wrong_l)
    mixed = lambda model, l, w=None: right(model, l) if model == N else ekv.Params(model, l, "other", 100.0, 0.45, 1.3,
                                                                             3e-7, 0.02, 0.1)
    with pytest.raises(ValueError, match="mix corners"):
        schmitt.trip_points(SIZES, mixed)
    with pytest.raises(ValueError, match="unknown bias scheme"):
        schmitt.scheme("nobias", SIZES, right, 0.3)


# ---------------------------------------------------------------- DC solve, made-up devices

def test_equal_devices_trip_symmetric_about_half_supply():
    """With the same equation for both kinds the cell is its own mirror image:
    V_H + V_L = vdd and the replica sits at vdd/2."""
    params = made_up()
    trips = schmitt.trip_points(SIZES, params)
    assert trips.v_h > trips.v_l
    assert trips.centre == pytest.approx(0.5, abs=1e-4)
    assert schmitt.replica_bias(SIZES, params) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("n_ispec, p_ispec, direction", [(6e-7, 3e-7, -1), (3e-7, 6e-7, +1)])
def test_stronger_side_pulls_the_centre_its_way(n_ispec, p_ispec, direction):
    trips = schmitt.trip_points(SIZES, made_up(n_ispec, p_ispec))
    assert (trips.centre - 0.5) * direction > 0.005


def test_no_feedback_no_hysteresis():
    with pytest.raises(ValueError, match="no hysteresis"):
        schmitt.trip_points(SIZES, made_up(feedback_ispec=1e-15))


# ---------------------------------------------------------------- coupling

def test_input_capacitance_and_attenuation_by_hand():
    # C_ox = 3.9 * 8.854e-12 / toxe: 8.325 fF/um2 (nfet, 4.148 nm), 8.163 fF/um2 (pfet, 4.23 nm);
    # overlaps 2 x 0.2393 fF (nfet), 2 x 0.02 fF (pfet) at W = 1 um:
    # 2 x (8.325 + 0.479) + 2 x (8.163 + 0.040) = 34.01 fF.
    c_sin = schmitt.input_capacitance(SIZES)
    assert c_sin == pytest.approx(34.01e-15, abs=0.01e-15)
    assert schmitt.attenuation(1e-12, c_sin) == pytest.approx(1 / 1.03401, abs=1e-5)
    with pytest.raises(ValueError):
        schmitt.attenuation(0.0, c_sin)


# ---------------------------------------------------------------- template

def _devices(text):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "schmitt"] and lines[-1][0] == ".ends"
    devices = {}
    for words in lines[1:-1]:
        values = dict(word.split("=", 1) for word in words[6:])
        devices[words[0]] = (tuple(words[1:5]), words[5], float(values["W"]), float(values["L"]), int(values["m"]))
    return lines[0][2:], devices


def test_template_ports_devices_and_feedback():
    ports, devices = _devices(render.render("schmitt", {"schmitt": SIZES}))
    assert ports == ["sin", "bpsk", "vdd", "vss"]
    assert len(devices) == 6
    # (d, g, s, b) of each device
    nets = {"XMN1": ("xn", "sin", "vss", "vss"), "XMN2": ("bpsk", "sin", "xn", "vss"),
            "XMN3": ("vdd", "bpsk", "xn", "vss"), "XMP1": ("xp", "sin", "vdd", "vdd"),
            "XMP2": ("bpsk", "sin", "xp", "vdd"), "XMP3": ("vss", "bpsk", "xp", "vdd")}
    for name, (pins, model, w, l, m) in devices.items():
        assert pins == nets[name], name
        size = SIZES[name[2].lower() + name[3]]
        assert (model, w, l, m) == (f"sky130_fd_pr__{size.model}", size.w, size.l, size.fingers)
    assert devices["XMN3"][0][1] == "bpsk"


# ---------------------------------------------------------------- against ngspice, tt 27 C

DECK = """schmitt check: trip points by a slow triangle on sin, replica by its operating point; {corner}
.lib {kit}/libs.tech/combined/sky130.lib.spice {process}
.include schmitt.spice
.temp {temp:g}
* 1 ms per ramp: slow enough that the passage through each fold adds under 1 mV.
* ngspice's DC sweep does not hold a branch inside the hysteresis band, so no .dc.
vdd vdd 0 1.0
vsin sin 0 pwl(0 0 1m 1 2m 0)
xdut sin bpsk vdd 0 schmitt
* The replica: sin tied to bpsk.
xrep rep rep vdd 0 schmitt
.control
set num_threads=1
tran 1u 2m 0 1u
meas tran v_h_v find v(sin) when v(bpsk)=0.5 fall=1
meas tran v_l_v find v(sin) when v(bpsk)=0.5 rise=1
meas tran v_rep_v find v(rep) at=0
.endc
.end
"""


def _simulate(folder: Path) -> dict[str, float]:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the check needs the sky130A kit"
    kit = Path(root) / "sky130A"
    assert shutil.which("ngspice"), "ngspice is not on PATH: the check runs the kit's models in it"
    (folder / "schmitt.spice").write_text(render.render("schmitt", {"schmitt": SIZES}))
    shutil.copyfile(kit / "libs.tech" / "combined" / "spinit", folder / ".spiceinit")
    (folder / "trip.sp").write_text(DECK.format(corner=CORNER, kit=kit, process="tt", temp=27))
    result = subprocess.run(["ngspice", "-b", "trip.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "trip.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}: {log[-1000:]}"
    found = dict(re.findall(r"^(v_\w+_v)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"v_h_v", "v_l_v", "v_rep_v"}, f"ngspice measured {found}: {log[-1000:]}"
    return {key: float(value) for key, value in found.items()}


@pytest.fixture(scope="module")
def fitted():
    return functools.partial(fit.params, corner=CORNER, table=fit.load())


def test_trip_points_against_ngspice(tmp_path, fitted):
    sim = _simulate(tmp_path)
    trips = schmitt.trip_points(SIZES, fitted)
    assert sim["v_h_v"] > sim["v_l_v"]
    assert trips.v_h > trips.v_l
    assert trips.v_h == pytest.approx(sim["v_h_v"], abs=BAND_V)
    assert trips.v_l == pytest.approx(sim["v_l_v"], abs=BAND_V)
    assert schmitt.replica_bias(SIZES, fitted) == pytest.approx(sim["v_rep_v"], abs=BAND_V)


def test_schemes_at_tt(fitted):
    """400 mV at vin through C_c = 1 pF onto C_sin: the integrating servo has no
    duty error, the low-pass servo less than the fixed bias."""
    amplitude = 0.4 * schmitt.attenuation(1e-12, schmitt.input_capacitance(SIZES))
    found = {name: schmitt.scheme(name, SIZES, fitted, amplitude) for name in schmitt.SCHEMES}
    v_h, v_l = found["fixed"].v_h, found["fixed"].v_l
    assert found["fixed"].v_bias == 0.5
    assert found["fixed"].least_amplitude == pytest.approx(schmitt.least_amplitude(v_h, v_l, 0.5))
    assert found["servo"].delta == pytest.approx(0.0, abs=1e-9)
    assert found["servo"].v_bias == pytest.approx((v_h + v_l) / 2, abs=1e-9)
    assert abs(found["rc_servo"].delta) <= abs(found["fixed"].delta)
    assert schmitt.delta_for_scheme("replica", SIZES, fitted, amplitude) == found["replica"].delta
    assert all(math.isfinite(s.delta) and s.least_amplitude < amplitude for s in found.values())


# ---------------------------------------------------------------- delays

def test_output_capacitance_by_hand():
    # n3 0.42/0.5: 8.325 fF/um2 x 0.21 um2 + 2 x 0.2393 fF/um x 0.42 um = 1.748 + 0.201 = 1.949 fF;
    # p3: 8.163 x 0.21 + 2 x 0.02 x 0.42 = 1.714 + 0.017 = 1.731 fF; drain overlaps of n2 and p2 at
    # W = 1 um: 0.239 + 0.020 fF. Sum 3.940 fF.
    assert schmitt.gate_capacitance(SIZES["n3"]) == pytest.approx(1.9492e-15, abs=1e-19)
    assert schmitt.output_capacitance(SIZES) == pytest.approx(3.9396e-15, abs=1e-19)
    assert schmitt.gate_capacitance(MosSize(N, 0.42, 0.5, 2)) == pytest.approx(2 * 1.9492e-15, abs=1e-19)
    with pytest.raises(ValueError, match="n2"):
        schmitt.output_capacitance({k: v for k, v in SIZES.items() if k != "n2"})


def test_crossings_by_hand():
    # y 0, 1, 0, 1 at t 0, 1, 2, 3 crosses 0.5 rising at 0.5 and 2.5, falling at 1.5.
    rises, falls = schmitt._crossings(np.array([0.0, 1, 2, 3]), np.array([0.0, 1, 0, 1]), 0.5)
    assert rises == [0.5, 2.5] and falls == [1.5]


@pytest.mark.parametrize("trace", [[0.0, 0.2, 0.1, 0.0], [0.0, 1.0, 0.0, 1.0, 0.0]])
def test_a_period_without_one_edge_each_way_raises(trace):
    t = np.linspace(0, 1 / 16e6, len(trace))
    with pytest.raises(ValueError, match="does not toggle"):
        schmitt._edges(t, np.array(trace), 0.5, 0.2, 0.6, 0.4, 1.0, 16e6)


AMPLITUDE = 0.38
LOAD = 2.64e-15


@pytest.fixture(scope="module")
def delays():
    """Made-up cells: the same equation for both kinds, the n side twice as strong, the p side twice as strong."""
    cases = {"equal": (3e-7, 3e-7, LOAD), "equal_2c": (3e-7, 3e-7, 2 * LOAD + schmitt.output_capacitance(SIZES)),
             "n": (6e-7, 3e-7, LOAD), "p": (3e-7, 6e-7, LOAD)}
    found = {}
    # 1000 steps a period move delta under 1e-5 against 2000
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(schmitt, "STEPS", 1000)
        for key, (n, p, load) in cases.items():
            found[key] = schmitt.delta_with_delays(SIZES, made_up(n, p), AMPLITUDE, load)
    return found


def test_mirror_image_cell_has_equal_delays_and_no_duty_error(delays):
    d = delays["equal"]
    assert d.t_rise == pytest.approx(d.t_fall, abs=0.01e-9)
    assert d.delta == pytest.approx(0.0, abs=1e-4)
    assert d.v_bias == pytest.approx(0.5, abs=1e-4)
    assert 1e-9 < d.t_rise < 1 / (4 * schmitt.F_CARRIER)
    assert (d.v_h, d.v_l) == pytest.approx(tuple(schmitt.trip_points(SIZES, made_up())))


def test_twice_the_capacitance_lengthens_both_edges(delays):
    one, two = delays["equal"], delays["equal_2c"]
    assert 1.2 < two.t_rise / one.t_rise < 2.0
    assert two.t_fall == pytest.approx(two.t_rise, abs=0.01e-9)


@pytest.mark.parametrize("strong, weak, sign", [("n", "p", -1), ("p", "n", +1)])
def test_stronger_side_has_the_faster_edge(delays, strong, weak, sign):
    """The stronger side pulls its own edge in: the n side bpsk's fall, the p side its rise; the two
    cells are mirror images, so their delays swap and delta changes sign."""
    d, other = delays[strong], delays[weak]
    faster, slower = (d.t_fall, d.t_rise) if strong == "n" else (d.t_rise, d.t_fall)
    assert faster < slower - 0.5e-9
    assert d.delta * sign > 0.005
    assert d.delta == pytest.approx(-other.delta, abs=1e-4)
    assert (d.t_rise, d.t_fall) == pytest.approx((other.t_fall, other.t_rise), abs=0.01e-9)
    assert d.v_bias - 0.5 == pytest.approx(0.5 - other.v_bias, abs=1e-4)


def test_limits_of_delta_with_delays():
    params = made_up()
    half = schmitt.trip_points(SIZES, params).hysteresis / 2
    with pytest.raises(ValueError, match="half the hysteresis"):
        schmitt.delta_with_delays(SIZES, params, half - 1e-3, LOAD)
    with pytest.raises(ValueError, match="not be negative"):
        schmitt.delta_with_delays(SIZES, params, AMPLITUDE, -1e-18)
    for amplitude, f in ((0.0, 16e6), (AMPLITUDE, 0.0)):
        with pytest.raises(ValueError, match="positive"):
            schmitt.delta_with_delays(SIZES, params, amplitude, LOAD, f=f)
    with pytest.raises(ValueError, match="MosSize|missing"):
        schmitt.delta_with_delays({k: v for k, v in SIZES.items() if k != "p3"}, params, AMPLITUDE, LOAD)


def test_a_transient_that_never_settles_raises(monkeypatch):
    monkeypatch.setattr(schmitt, "STEPS", 400)
    monkeypatch.setattr(schmitt, "MAX_PERIODS", 2)
    monkeypatch.setattr(schmitt, "PERIODIC_V", 0.0)
    with pytest.raises(ValueError, match="not periodic after 2 periods"):
        schmitt.delta_with_delays(SIZES, made_up(), AMPLITUDE, LOAD)
    monkeypatch.setattr(schmitt, "PERIODIC_V", 1e-4)
    monkeypatch.setattr(schmitt, "SERVO_ITERATIONS", 0)
    with pytest.raises(ValueError, match="did not settle"):
        schmitt.delta_with_delays(SIZES, made_up(n_ispec=6e-7), AMPLITUDE, LOAD)


# ---------------------------------------------------------------- delays against the schmitt bench

BENCH_DELTA = 0.01


@pytest.mark.parametrize("corner", ["sf_0c", "fs_100c"])
def test_delta_with_delays_against_the_schmitt_bench(corner):
    """The cell's sizing with one inv on bpsk, as the bench: delta within 0.01 of the bench's run
    (tests/cases/sim_cells/results.toml), each delay within 2 ns of the bench's."""
    from osslinkcells import sizes
    from osslinkcells.analysis import sim_cells
    bench = sim_cells.by_corner(sim_cells.read_results(CASES / "sim_cells" / "results.toml"))[corner]
    found = sizes.load()
    cell, inv = found["schmitt"], found["inv"]
    params = functools.partial(fit.params, corner=corner, table=fit.load())
    amplitude = 0.4 * schmitt.attenuation(1e-12, schmitt.input_capacitance(cell))
    d = schmitt.delta_with_delays(cell, params, amplitude, schmitt.gate_capacitance(inv["n"]) + schmitt.gate_capacitance(inv["p"]))
    assert d.delta == pytest.approx(bench["schmitt_delta"], abs=BENCH_DELTA)
    assert d.t_rise * 1e9 == pytest.approx(bench["schmitt_t_rise_ns"], abs=2.0)
    assert d.t_fall * 1e9 == pytest.approx(bench["schmitt_t_fall_ns"], abs=2.0)
    assert d.v_bias == pytest.approx(bench["schmitt_v_bias_v"], abs=0.02)
