import math

import pytest

from osslinkcells.analysis import sim_tracking as st
from osslinkcells.analysis.sim_tracking import TrackingError
from conftest import CASES

RECORD = CASES / "tracking_record.txt"
LOG = (CASES / "tracking_log.txt").read_text()
T = 100e-9
NS = 1e-9


def square(edges_ns, stop_ns=400, start=0.0, edge_ns=0.1):
    """(times, values) of a 0/1 signal toggling at each of edges_ns, each edge edge_ns long."""
    times, values, level = [0.0], [start], start
    for t in edges_ns:
        times += [t * NS, (t + edge_ns) * NS]
        values += [level, 1 - level]
        level = 1 - level
    times.append(stop_ns * NS)
    values.append(level)
    return times, values


def clk2f(rises_ns, width_ns=3.0, stop_ns=400):
    return square([x for t in rises_ns for x in (t, t + width_ns)], stop_ns)


# ---------------------------------------------------------------- read_record

def test_record_read():
    data = st.read_record(RECORD)
    assert list(data) == ["time", "v(clk2f)", "v(bpsk)", "v(j_1)", "v(j_2)", "i(vic)"]
    assert len(data["time"]) == 16
    assert data["time"][-1] == pytest.approx(200e-9)
    assert st.column(data, "I(VIC)")[-1] == pytest.approx(7e-7)


def test_record_missing_column_raises():
    with pytest.raises(TrackingError, match="no column v\\(ph_tr\\)"):
        st.column(st.read_record(RECORD), "v(ph_tr)")


def test_record_missing_raises(tmp_path):
    with pytest.raises(TrackingError, match="missing"):
        st.read_record(tmp_path / "none.txt")


def _garbled(tmp_path, change):
    lines = RECORD.read_text().splitlines()
    path = tmp_path / "record.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, match", [
    (lambda lines: lines[:2], "fewer than two rows"),
    (lambda lines: lines[1:], "header"),                                        # no vector names
    (lambda lines: [lines[0].replace("v(j_2)", "v(j_1)")] + lines[1:], "header"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "5 values for 6 names"),
    (lambda lines: lines[:5] + [lines[5].replace("0.00000000e+00", "0.0000x000e+00", 1)] + lines[6:], "not numbers"),
    (lambda lines: lines[:5] + [lines[5].replace("5.00000000e-07", "nan")] + lines[6:], "non-finite"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "runs backwards"),
])
def test_record_garbled_raises(tmp_path, change, match):
    with pytest.raises(TrackingError, match=match):
        st.read_record(_garbled(tmp_path, change))


def test_record_of_a_sweep_needs_its_scale(tmp_path):
    path = _garbled(tmp_path, lambda lines: [lines[0].replace("time", "v-sweep")] + lines[1:])
    assert "v-sweep" in st.read_record(path, scale="v-sweep")
    with pytest.raises(TrackingError, match="header is not time"):
        st.read_record(path)


# ---------------------------------------------------------------- crossings and pulses

def test_crossings_interpolate_both_ways():
    found = st.crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert found == [(pytest.approx(0.25), 1), (pytest.approx(2.75), -1)]


def test_crossing_touch_is_a_rise_and_a_fall():
    assert [d for _, d in st.crossings([0, 1, 2], [0.0, 0.5, 0.0], 0.5)] == [1, -1]


def test_crossings_of_unequal_lengths_raise():
    with pytest.raises(TrackingError, match="3 times for 2 values"):
        st.crossings([0, 1, 2], [0, 1], 0.5)


def test_pulses_of_the_record():
    data = st.read_record(RECORD)
    rises = st.pulses(data["time"], data["v(clk2f)"], 1.0)
    assert rises == [pytest.approx(10.05e-9), pytest.approx(60.05e-9), pytest.approx(110.05e-9)]


@pytest.mark.parametrize("width_ns, counted", [(st.MAX_WIDTH / NS - 0.2, True), (st.MAX_WIDTH / NS + 0.2, False)])
def test_pulse_just_inside_and_past_max_width(width_ns, counted):
    times, values = clk2f([50], width_ns=width_ns)
    if counted:
        assert st.pulses(times, values, 1.0) == [pytest.approx(50.05e-9)]
    else:
        with pytest.raises(TrackingError, match="does not fall back"):
            st.pulses(times, values, 1.0)


def test_pulse_cut_by_the_record_end_raises_unless_after_until():
    times, values = square([50, 53, 395], stop_ns=400)
    with pytest.raises(TrackingError, match="395.050 ns"):
        st.pulses(times, values, 1.0)
    assert st.pulses(times, values, 1.0, until=390e-9) == [pytest.approx(50.05e-9)]


def test_pulses_ignore_a_record_that_starts_high():
    times, values = square([2, 50, 53], start=1.0)
    assert st.pulses(times, values, 1.0) == [pytest.approx(50.05e-9)]


# ---------------------------------------------------------------- events per period

def test_events_of_the_record():
    data = st.read_record(RECORD)
    assert st.events_per_period(data["time"], data["v(clk2f)"], 1.0, 0.0, T, 2) == [2, 1]


@pytest.mark.parametrize("rise, counts", [
    (1.1875, [1, 0]), (1.25, [0, 1]),     # just inside the first window; on its end: the second
    (2.1875, [0, 1]), (2.25, [0, 0]),     # just inside the last window; just past it
    (0.1875, [0, 0]), (0.25, [1, 0]),     # just before the first window; on its start
])
def test_event_at_window_edges(rise, counts):
    # In periods, binary fractions so that a crossing on a window's edge is exact: windows from
    # 0.25, a rise of 0.125 crossing vdd/2 at `rise`, pulses 0.25 wide.
    times, values = [0.0], [0.0]
    for a, b in ((rise - 0.0625, rise + 0.0625), (rise + 0.1875, rise + 0.3125)):
        times += [a, b]
        values += [values[-1], 1 - values[-1]]
    times.append(3.0)
    values.append(0.0)
    assert st.events_per_period(times, values, 1.0, 0.25, 1.0, 2, max_width=0.5) == counts


def test_events_need_the_record_to_span_the_windows():
    times, values = clk2f([50], stop_ns=250)
    with pytest.raises(TrackingError, match="not the judged"):
        st.events_per_period(times, values, 1.0, 0.0, T, 3)
    with pytest.raises(TrackingError, match="not the judged"):
        st.events_per_period(times, values, 1.0, -1e-9, T, 2)
    with pytest.raises(TrackingError, match="no windows"):
        st.events_per_period(times, values, 1.0, 0.0, T, 0)


@pytest.mark.parametrize("counts", [[1, 2, 2], [2, 2, 1], [3, 2, 2], [2, 2, 3]])
def test_spread_either_order(counts):
    assert st.spread(counts) == (min(counts), max(counts))


def test_spread_of_nothing_raises():
    with pytest.raises(TrackingError, match="no judged periods"):
        st.spread([])


# ---------------------------------------------------------------- t_M / T

def test_t_m_of_the_record():
    data = st.read_record(RECORD)
    ratios = st.t_m_ratios(data["time"], data["v(bpsk)"], data["v(j_1)"], data["v(j_2)"], 1.0, 0.0, 2e-7, T)
    assert ratios == [pytest.approx(0.70)]


def _level(signal, t):
    """A square() signal's value at t, linear between its points."""
    times, values = signal
    for k in range(1, len(times)):
        if t <= times[k]:
            span = times[k] - times[k - 1]
            return values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (t - times[k - 1]) / span
    return values[-1]


def _ramps(trip_1_ns, trip_2_ns):
    """bpsk rises at 100 ns and falls at 200 ns; j_1 falls at trip_1_ns, j_2 at trip_2_ns (None: never);
    all on the union of their points."""
    signals = [square([100, 200]), square([] if trip_1_ns is None else [trip_1_ns], start=1.0),
               square([] if trip_2_ns is None else [trip_2_ns], start=1.0)]
    times = sorted({t for signal in signals for t in signal[0]})
    return (times, *([_level(signal, t) for t in times] for signal in signals))


@pytest.mark.parametrize("trip_1, trip_2, expected", [
    (170, None, [0.70]),            # C1 trips after bpsk's rise
    (None, 270, [0.70]),            # C2 trips after bpsk's fall
    (199.8, None, [0.997]),         # just before bpsk's next edge
    (200.1, None, []),              # just after it: the ramp was reset
    (None, 170, []),                # C2 during C1's half: not a trip of the rise's ramp
    (270, None, []),                # C1 during C2's half
])
def test_t_m_picks_the_ramp_of_each_edge(trip_1, trip_2, expected):
    times, bpsk, j_1, j_2 = _ramps(trip_1, trip_2)
    ratios = st.t_m_ratios(times, bpsk, j_1, j_2, 1.0, 0.0, 400e-9, T)
    assert ratios == [pytest.approx(r, abs=2e-3) for r in expected]


@pytest.mark.parametrize("t_from_ns, t_to_ns, count", [
    (100.05, 400, 1), (100.06, 400, 0),     # the releasing edge at 100.05 ns on the span's start
    (0, 100.06, 1), (0, 100.05, 0),         # and on its end, which is not in it
])
def test_t_m_span_edges(t_from_ns, t_to_ns, count):
    times, bpsk, j_1, j_2 = _ramps(170, None)
    assert len(st.t_m_ratios(times, bpsk, j_1, j_2, 1.0, t_from_ns * NS, t_to_ns * NS, T)) == count


def test_t_m_of_unequal_lengths_or_no_span_raises():
    times, bpsk, j_1, j_2 = _ramps(170, None)
    with pytest.raises(TrackingError, match="times for"):
        st.t_m_ratios(times, bpsk, j_1[:-1], j_2, 1.0, 0.0, 4e-7, T)
    with pytest.raises(TrackingError, match="no span"):
        st.t_m_ratios(times, bpsk, j_1, j_2, 1.0, 4e-7, 4e-7, T)


# ---------------------------------------------------------------- I_c per period

def test_period_means_of_a_ramp():
    times = [0.0, 4 * T]
    values = [0.0, 4.0]
    assert st.period_means(times, values, 0.5 * T, T, 3) == [pytest.approx(1.0), pytest.approx(2.0),
                                                              pytest.approx(3.0)]


def test_period_means_of_the_record():
    data = st.read_record(RECORD)
    means = st.period_means(data["time"], data["i(vic)"], 0.0, T, 2)
    assert means[0] == pytest.approx(5e-7)
    assert 5e-7 < means[1] < 7e-7


def test_period_means_outside_the_record_raise():
    with pytest.raises(TrackingError, match="does not span"):
        st.period_means([0.0, 2 * T], [1.0, 1.0], 0.5 * T, T, 2)
    with pytest.raises(TrackingError, match="no windows"):
        st.period_means([0.0, 2 * T], [1.0, 1.0], 0.0, T, 0)
    with pytest.raises(TrackingError, match="times for"):
        st.period_means([0.0, 2 * T], [1.0], 0.0, T, 1)


@pytest.mark.parametrize("currents, sign", [([1.0, 1.0, 2.0, 2.0], 1), ([2.0, 2.0, 1.0, 1.0], -1)])
def test_drift_either_way(currents, sign):
    assert st.drift(currents) == pytest.approx(100.0 if sign > 0 else -50.0)


def test_drift_of_one_period_raises():
    with pytest.raises(TrackingError, match="too few"):
        st.drift([1.0])


# ---------------------------------------------------------------- figures of the log

NAMES = ["ic_ua_stuck", "vlim_stuck", "v_m_stuck", "ic_ua_relock", "clk2f_power_uw", "c_tot_ff"]


def test_figures_of_the_log():
    found = st.figures(LOG, NAMES)
    assert found["ic_ua_stuck"] == pytest.approx(0.5676853)
    assert found["v_m_stuck"] == pytest.approx(0.5028798)
    assert found["c_tot_ff"] == pytest.approx(52.345)


def test_figure_missing_raises():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("c_tot_ff"))
    with pytest.raises(TrackingError, match="missing: c_tot_ff"):
        st.figures(text, NAMES)


@pytest.mark.parametrize("value", ["nan", "inf", "5.2e-01x", "e", "--"])
def test_figure_garbled_raises(value):
    text = LOG.replace("c_tot_ff = 5.234500e+01", f"c_tot_ff = {value}")
    with pytest.raises(TrackingError, match="c_tot_ff"):
        st.figures(text, NAMES)


def test_figure_twice_with_two_values_raises():
    # The meas line and the print line of v_m_stuck agree; a second value does not.
    assert st.figures(LOG, ["v_m_stuck"])
    with pytest.raises(TrackingError, match="twice"):
        st.figures(LOG + "v_m_stuck = 4.9e-01\n", ["v_m_stuck"])


# ---------------------------------------------------------------- settling

def test_settled_after():
    counts = [1, 1, 2, 2, 2, 2, 2]
    currents = [0.5, 0.6, 0.8, 0.9, 0.96, 1.0, 1.0]
    assert st.settled_after(currents, counts, 1, 1.0) == 3


@pytest.mark.parametrize("late, expected", [(0.951, 0), (0.949, 3), (1.049, 0), (1.051, 3)])
def test_settled_after_tolerance_both_sides(late, expected):
    # A period near the end just inside or just outside 5 % of the settled I_c, from below and above.
    currents = [1.0, 1.0, late, 1.0, 1.0]
    assert st.settled_after(currents, [2] * 5, 0, 1.0) == expected


def test_settled_after_a_late_miscount():
    assert st.settled_after([1.0] * 5, [2, 2, 2, 2, 3], 0, 1.0) is None
    assert st.settled_after([1.0] * 5, [2, 1, 2, 2, 2], 0, 1.0) == 2


@pytest.mark.parametrize("currents, counts, start, settled", [
    ([1.0] * 3, [2] * 2, 0, 1.0), ([1.0] * 3, [2] * 3, 3, 1.0), ([1.0] * 3, [2] * 3, 0, 0.0)])
def test_settled_after_refuses(currents, counts, start, settled):
    with pytest.raises(TrackingError):
        st.settled_after(currents, counts, start, settled)


# ---------------------------------------------------------------- cases

def test_windows_hold_the_next_period():
    case = st.settled_case("x", 16e6, 0.4, "equal", settle_us=0.25, judged=8)
    assert [len(s.bits) for s in case.segments] == [4, 8]
    assert case.windows() == [("judged", 3, 11)]
    assert case.periods == 12.5


def test_a_segment_left_with_no_period_raises():
    case = st.Case("x", 16e6, 0.4, "stuck", (st.Segment("a", (1,)), st.Segment("b", (1, 0, 1))))
    with pytest.raises(TrackingError, match="segment a"):
        case.windows()


def _model_events(bits, t_m):
    """Ideal clk2f rises, in periods, for bits at a held t_M / T above 1/2: bpsk's edges at k and
    k + 1/2 (a flip at k removes the edge at k) and, where t_M < 1, a trip t_M after the stretched
    half's start."""
    rises = []
    for k in range(len(bits)):
        if k == 0 or bits[k] == bits[k - 1]:
            rises.append(k + 0.02)
        elif t_m < 1:
            rises.append(k - 0.5 + t_m)
        rises.append(k + 0.52)
    return sorted(rises)


@pytest.mark.parametrize("t_m, stuck, equal", [(1.4, (1, 1), (2, 2)), (0.7, (2, 2), (2, 2))])
def test_segment_windows_count_their_own_periods(t_m, stuck, equal):
    # The stuck case's segments, counted on the model's events: a window one period late would
    # give the stuck segment the equal segment's first period.
    case = next(c for c in st.cases() if c.start == "half_settled")
    bits = case.bits
    times, values = [0.0], [0.0]
    for r in _model_events(bits, t_m):
        times += [r - 0.001, r + 0.001, r + 0.05, r + 0.052]
        values += [0.0, 1.0, 1.0, 0.0]
    times.append(len(bits) + 0.5)
    values.append(0.0)
    counts = st.events_per_period(times, values, 1.0, st.WINDOW_PHASE, 1.0, len(bits) - 1, max_width=0.2)
    spans = {name: st.spread(counts[first:end]) for name, first, end in case.windows()}
    assert spans["stuck"] == stuck
    assert spans["equal"] == equal
    assert spans["relock"] == stuck


def test_the_cases_asked_for():
    found = {c.name: c for c in st.cases()}
    stuck = found["c_stuck_16mhz"]
    assert [s.name for s in stuck.segments] == ["start", "stuck", "equal", "relock"]
    assert stuck.start == "half_settled" and st.SETTLED in found
    assert set(stuck.segments[2].bits) == {0}
    for name in ("stuck", "relock"):
        bits = next(s.bits for s in stuck.segments if s.name == name)
        assert all(a != b for a, b in zip(bits, bits[1:]))
    a = found["a_alternating_21mhz_1v"]
    assert (a.f, a.amp, a.data) == (21e6, 1.0, "alternating")
    assert {(c.f, c.data) for c in found.values() if c.name.startswith("b_")} == {
        (11e6, "equal"), (11e6, "alternating"), (21e6, "equal"), (21e6, "alternating")}


# ---------------------------------------------------------------- results file

def _results():
    figures = {"periods_judged": 39, "events_min": 2, "events_max": 2, "i_c_ua": 0.83, "i_c_drift_pct": 0.1,
               "v_m_v": 0.51, "vlim_v": 0.43, "t_m_over_t": 0.71, "trips": 39, "t_m_trip_over_t": 0.70}
    case = {"name": "b_alternating_21mhz", "f_mhz": 21.0, "amp_v": 0.4, "data": "alternating",
            "start": "below_target", "judged": "judged", "segments": ["judged"], "periods": 124.5,
            "clk2f_power_uw": 0.9, "c_tot_ff": 52.3, **figures}
    stuck = dict(case, name="c_stuck_16mhz", data="stuck", start="half_settled", judged="relock",
                 segments=["stuck", "relock"], periods=96.5)
    stuck.update({f"stuck_{k}": v for k, v in figures.items() if k != "t_m_trip_over_t"})
    stuck.update(stuck_events_min=1, stuck_events_max=1, stuck_trips=0, stuck_t_m_over_t=1.4)
    stuck.update({f"relock_{k}": v for k, v in figures.items()})
    stuck.update(left=True, periods_to_leave=17)
    run = {"command": "python3 -m osslinkcells.analysis.sim_tracking --write x.toml", "commit": "0" * 40,
           "dirty": True, "sizing": "sizing.toml", "sizing_sha256": "f" * 64, "kit": "/kit/sky130A",
           "corner": "tt_27c", "reference": "transistor", "periods": 221.0}
    return run, [case, stuck]


def _written(tmp_path, text):
    path = tmp_path / "tracking.toml"
    path.write_text(text)
    return path


def test_results_round_trip(tmp_path):
    run, results = _results()
    path = _written(tmp_path, st.results_text(run, results, "x.toml", "tt_27c"))
    assert path.read_text().startswith(
        "# Generated by: python3 -m osslinkcells.analysis.sim_tracking --write x.toml (tt_27c)")
    data = st.read_results(path)
    assert data["run"] == run
    assert data["case"] == results


@pytest.mark.parametrize("line", ["t_m_over_t = 0.71", "periods_to_leave = 17", "sizing_sha256 = ",
                                  "stuck_events_max = 1", "relock_t_m_trip_over_t = 0.7", "segments = "])
def test_results_missing_figure_fails(tmp_path, line):
    run, results = _results()
    text = st.results_text(run, results, "x.toml", "tt_27c")
    lines = text.splitlines()
    cut = next(i for i, l in enumerate(lines) if l.startswith(line))
    with pytest.raises(TrackingError, match="lacks"):
        st.read_results(_written(tmp_path, "\n".join(lines[:cut] + lines[cut + 1:])))


@pytest.mark.parametrize("old, new, match", [
    ("events_min = 2", "events_min = 2.0", "must be int"),
    ("dirty = true", 'dirty = "yes"', "must be bool"),
    ("periods_to_leave = 17", "periods_to_leave = -1", "disagree"),
    ("periods = 221.0", "periods = 222.0", "is not the cases'"),
    ("stuck_events_min = 1", "stuck_events_min = 3", "stuck_events_min is above"),
    ('judged = "relock"', 'judged = "settle"', "not among"),
    ("t_m_over_t = 0.71", "t_m_over_t = nan", "must be float"),
    ("relock_t_m_trip_over_t = 0.7", "relock_t_m_trip_over_t = inf", "must be float"),
    ("[run]", "[run", "not TOML"),
])
def test_results_garbled_fail(tmp_path, old, new, match):
    run, results = _results()
    text = st.results_text(run, results, "x.toml", "tt_27c").replace(old, new, 1)
    with pytest.raises(TrackingError, match=match):
        st.read_results(_written(tmp_path, text))


def test_results_foreign_or_missing_fail(tmp_path):
    run, results = _results()
    text = st.results_text(run, results, "x.toml", "tt_27c")
    with pytest.raises(TrackingError, match="not written by"):
        st.read_results(_written(tmp_path, text.split("\n", 1)[1]))
    with pytest.raises(TrackingError, match="missing"):
        st.read_results(tmp_path / "none.toml")


def test_results_writer_refuses_a_non_finite_figure():
    run, results = _results()
    results[0]["t_m_over_t"] = math.inf
    with pytest.raises(TrackingError, match="not finite"):
        st.results_text(run, results, "x.toml", "tt_27c")


# ---------------------------------------------------------------- the deck

CLK2F = """
[clk2f]
edge_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
edge_p = { model = "pfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
delay_n = { model = "nfet_01v8_lvt", w = 0.42, l = 1.1, fingers = 1 }
delay_p = { model = "pfet_01v8_lvt", w = 0.42, l = 1.1, fingers = 1 }
gate_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
gate_p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }
out_n = { model = "nfet_01v8_lvt", w = 0.42, l = 0.35, fingers = 1 }
out_p = { model = "pfet_01v8_lvt", w = 0.84, l = 0.35, fingers = 1 }
stages = 3
"""


@pytest.fixture
def sizing(tmp_path):
    """The committed sizing file, with a [clk2f] table while it has none."""
    text = st.sizes.SIZING.read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(text if "\n[clk2f]" in text else text + CLK2F)
    return path


def test_deck_of_the_stuck_case(tmp_path, sizing):
    case = next(c for c in st.cases() if c.start == "half_settled")
    deck = st.write_case(case, tmp_path / "run", sizing, "stand-in", {"vbias": 0.6, "xref.g": 0.5})
    text = deck.read_text()
    lib = [line for line in text.splitlines() if line.startswith(".lib")]
    assert lib == [f".lib {st.layers.kit_root()}/libs.tech/combined/sky130.lib.spice tt"]
    assert "libs.tech/ngspice" not in (tmp_path / "run" / "vm.sp").read_text()
    assert (tmp_path / "run" / ".spiceinit").read_text().count("ngbehavior=hsa") == 1
    for name, t_a, t_b in st.spans(case):
        assert f"meas tran ic_{name} avg i(vic) from={t_a:.6g} to={t_b:.6g}" in text
        assert f"meas dc v_m_{name} when" in text
    # clk2f's power over the relock segment only
    assert text.count("meas tran i_clk ") == 1
    assert f"from={st.spans(case)[-1][1]:.6g}" in text.split("meas tran i_clk ")[1].splitlines()[0]
    assert st.deck_figures(case)[:3] == ["clk2f_power_uw", "c_mim_ff", "c_tot_ff"]


def test_deck_refuses_an_unjudged_case(tmp_path, sizing):
    case = st.settled_case("x", 16e6, 0.4, "equal", settle_us=0.25, judged=8)
    case = st.dataclasses.replace(case, judged="settle")
    with pytest.raises(TrackingError, match="settle is not judged"):
        st.write_case(case, tmp_path / "run", sizing, "stand-in", {})


@pytest.mark.parametrize("argv", [["--jobs", "5"], ["--jobs", "0"], ["--case", "no_such_case"],
                                  ["--case", "c_stuck_16mhz"]])
def test_main_refuses_before_running(argv, capsys):
    with pytest.raises(SystemExit):
        st.main(argv)
    assert "error" in capsys.readouterr().err
