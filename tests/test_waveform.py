from pathlib import Path

import numpy as np
import pytest

from gatedriver import waveform
from gatedriver.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12
TIME = np.arange(4001) * 10 * PS  # 0 to 40 ns in 10 ps steps


def pwl(*points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * NS, values)


def near(value_ns):
    return pytest.approx(value_ns * NS, abs=0.1 * PS)


# SIGNALS

# input low from 10.1 ns to 30.1 ns at 0.9 V
VIN = pwl((0, 1.8), (10.0, 1.8), (10.2, 0.0), (30.0, 0.0), (30.2, 1.8), (40, 1.8))

# 2.5 V crossings at 12.5 ns and 32.0 ns, so 2.4 ns fall and 1.9 ns rise delay
VOUT = pwl((0, 5.0), (12.0, 5.0), (13.0, 0.0), (30.5, 0.0), (33.5, 5.0), (40, 5.0))

# 2.5 V crossings at 11.0 ns and 32.5 ns
VOUT_LONG = pwl((0, 5.0), (10.5, 5.0), (11.5, 0.0), (32.0, 0.0), (33.0, 5.0), (40, 5.0))

# a glitch before the input edge, then the same edges as VOUT
VOUT_EARLY = pwl((0, 5.0), (5.0, 5.0), (5.2, 0.0), (7.0, 0.0), (7.2, 5.0), (12.0, 5.0), (13.0, 0.0),
                 (30.5, 0.0), (33.5, 5.0), (40, 5.0))

FLAT = np.full_like(TIME, 5.0)


# TRACE FILES

def test_load_keeps_names_and_last_repeated_point():
    trace = waveform.load(CASES / "trace.txt")

    assert set(trace) == {"time", "v(inb)", "v(cap)"}
    assert trace["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9], abs=1e-18)
    assert trace["v(inb)"] == pytest.approx([1.8, 1.8, 0.0, 0.0, 0.0])
    assert trace["v(cap)"] == pytest.approx([0.0, 1.0, 3.0, 4.0, 5.0])


def test_load_adds_time_for_another_scale_name():
    trace = waveform.load(CASES / "scale_named_t.txt")

    assert set(trace) == {"t", "time", "v(in)"}
    assert trace["time"] == pytest.approx([0, 1e-9, 2e-9], abs=1e-18)
    assert trace["t"] == pytest.approx(trace["time"], abs=1e-18)


@pytest.mark.parametrize("name, reason", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("no_header.txt", "no header"),
    ("header_only.txt", "0 rows"),
    ("short.txt", "2 rows"),
    ("short_after_repeats.txt", "fewer than 3 distinct"),
    ("garbled.txt", "not a number"),
    ("ragged.txt", "2 values for 3 columns"),
    ("not_a_number.txt", "not finite"),
    ("infinite.txt", "not finite"),
    ("decreasing.txt", "time decreases"),
    ("duplicate_column.txt", "repeated"),
    ("scale_clash.txt", "named time"),
])
def test_load_rejects_bad_trace(name, reason):
    with pytest.raises(MeasureError, match=reason):
        waveform.load(CASES / name)


# CROSSINGS

def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])

    assert list(waveform.crossings(t, v, 1.0, "rise")) == [1.0]
    assert list(waveform.crossings(t, v, 1.0, "fall")) == [3.0]
    assert list(waveform.crossings(t, v, 1.0, "either")) == [1.0, 3.0]


def test_touch_and_plateau_at_level():
    t = np.arange(4.0)

    assert waveform.crossings(t, [0.0, 1.0, 0.0, 0.0], 1.0, "either").size == 0
    assert list(waveform.crossings(t, [0.0, 1.0, 1.0, 2.0], 1.0, "either")) == [1.0]


def test_crossing_is_interpolated():
    assert list(waveform.crossings([0.0, 2.0, 3.0], [0.0, 4.0, 4.0], 1.0, "rise")) == [0.5]
    assert list(waveform.crossings([0.0, 2.0, 3.0], [4.0, 0.0, 0.0], 1.0, "fall")) == [1.5]


def test_crossing_window_and_index():
    assert waveform.crossing(TIME, VIN, 0.9, "either") == near(10.1)
    assert waveform.crossing(TIME, VIN, 0.9, "either", index=1) == near(30.1)
    assert waveform.crossing(TIME, VIN, 0.9, "either", after=15 * NS) == near(30.1)
    with pytest.raises(MeasureError):
        waveform.crossing(TIME, VIN, 0.9, "either", before=20 * NS, index=1)
    with pytest.raises(MeasureError):
        waveform.crossing(TIME, VIN, 0.9, "fall", after=15 * NS)


def test_bad_signals_fail():
    bad = VIN.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        waveform.crossings(TIME, bad, 0.9, "rise")
    with pytest.raises(MeasureError):
        waveform.crossings(TIME, VIN[:-1], 0.9, "rise")
    with pytest.raises(MeasureError):
        waveform.crossings(TIME, VIN, 0.9, "up")


# DELAY AND TRANSITION

def test_delay_on_each_edge():
    assert waveform.delay(TIME, VIN, VOUT, 0.9, 2.5, "fall", "fall") == near(2.4)
    assert waveform.delay(TIME, VIN, VOUT, 0.9, 2.5, "rise", "rise") == near(1.9)
    assert waveform.delay(TIME, VIN, VOUT, 0.9, 2.5, "rise", "rise", after=20 * NS) == near(1.9)


def test_delay_skips_output_edge_before_input():
    assert waveform.crossing(TIME, VOUT_EARLY, 2.5, "fall") < waveform.crossing(TIME, VIN, 0.9, "fall")
    assert waveform.delay(TIME, VIN, VOUT_EARLY, 0.9, 2.5, "fall", "fall") == near(2.4)


def test_delay_fails_without_an_edge():
    with pytest.raises(MeasureError):
        waveform.delay(TIME, VIN, FLAT, 0.9, 2.5, "fall", "fall")
    with pytest.raises(MeasureError):
        waveform.delay(TIME, VIN, VOUT, 0.9, 2.5, "fall", "fall", after=20 * NS)

    # the only output fall precedes the input rise
    with pytest.raises(MeasureError):
        waveform.delay(TIME, VIN, VOUT, 0.9, 2.5, "rise", "fall")


def test_transition_of_known_ramps():
    assert waveform.transition(TIME, VOUT, 0.5, 4.5, "fall") == near(0.8)
    assert waveform.transition(TIME, VOUT, 0.5, 4.5, "rise") == near(2.4)
    assert waveform.transition(TIME, VIN, 0.18, 1.62, "fall") == near(0.16)
    assert waveform.transition(TIME, VOUT_EARLY, 0.5, 4.5, "fall", after=10 * NS) == near(0.8)


def test_transition_fails_when_level_never_reached():
    with pytest.raises(MeasureError):
        waveform.transition(TIME, VOUT, 0.5, 5.5, "rise")
    with pytest.raises(MeasureError):
        waveform.transition(TIME, VOUT, 4.5, 0.5, "rise")
    with pytest.raises(MeasureError):
        waveform.transition(TIME, VOUT, 0.5, 4.5, "either")


# PULSES

def test_low_pulse_width():
    assert waveform.low_pulse_width(TIME, VIN, 0.9) == near(20.0)
    assert waveform.low_pulse_width(TIME, VOUT, 2.5) == near(19.5)
    assert waveform.low_pulse_width(TIME, VOUT_EARLY, 2.5) == near(2.0)
    with pytest.raises(MeasureError):
        waveform.low_pulse_width(TIME, VIN, 0.9, after=20 * NS)


@pytest.mark.parametrize("output, expected_ns", [(VOUT, -0.5), (VOUT_LONG, 1.5), (VOUT_EARLY, -0.5)])
def test_distortion_sign_and_size(output, expected_ns):
    assert waveform.distortion(TIME, VIN, output, 0.9, 2.5) == near(expected_ns)


def test_distortion_fails_without_output_pulse():
    with pytest.raises(MeasureError):
        waveform.distortion(TIME, VIN, FLAT, 0.9, 2.5)


# SUMMARIES

SPIKES = pwl((0, 0.0), (5, 0.0), (6, 2.0), (7, 0.0), (20, 0.0), (21, -1.0), (22, 0.0), (40, 0.0))


def test_extreme_in_windows():
    assert waveform.extreme(TIME, SPIKES, "max") == pytest.approx(2.0)
    assert waveform.extreme(TIME, SPIKES, "min") == pytest.approx(-1.0)
    assert waveform.extreme(TIME, SPIKES, "max", start=10 * NS) == pytest.approx(0.0)
    assert waveform.extreme(TIME, SPIKES, "min", stop=10 * NS) == pytest.approx(0.0)
    assert waveform.extreme(TIME, SPIKES, "max", start=TIME[600], stop=TIME[600]) == pytest.approx(2.0)


def test_extreme_fails_on_empty_window():
    with pytest.raises(MeasureError):
        waveform.extreme(TIME, SPIKES, "max", start=41 * NS)
    with pytest.raises(MeasureError):
        waveform.extreme(TIME, SPIKES, "min", start=20 * NS, stop=10 * NS)


@pytest.mark.parametrize("values, kind, expected", [
    ({"ss": 3.0, "tt": 1.0, "ff": 2.0}, "max", ("ss", 3.0)),
    ({"tt": 1.0, "ff": 2.0, "ss": 3.0}, "max", ("ss", 3.0)),
    ({"ff": -2.0, "tt": 1.0, "ss": 3.0}, "min", ("ff", -2.0)),
    ({"tt": 1.0, "ss": 3.0, "ff": -2.0}, "min", ("ff", -2.0)),
    ({"ff": -5.0, "tt": 1.0, "ss": 4.0}, "abs", ("ff", -5.0)),
    ({"tt": 1.0, "ss": 4.0, "ff": -5.0}, "abs", ("ff", -5.0)),
    ({"ss": 5.0, "tt": 1.0, "ff": -4.0}, "abs", ("ss", 5.0)),
    ({"tt": 1.0, "ff": -4.0, "ss": 5.0}, "abs", ("ss", 5.0)),
])
def test_worst_in_both_orders(values, kind, expected):
    assert waveform.worst(values, kind) == expected


def test_worst_fails_on_empty_or_nan():
    with pytest.raises(MeasureError):
        waveform.worst({}, "max")
    with pytest.raises(MeasureError):
        waveform.worst({"tt": 1.0, "ss": float("nan")}, "max")
    with pytest.raises(MeasureError):
        waveform.worst({"tt": 1.0}, "median")


# the last rise through 1 V is at 15 + 0.5 / 1.5 ns
RINGING = pwl((0, 0.0), (10, 0.0), (12, 2.0), (14, 2.0), (15, 0.5), (16, 2.0), (40, 2.0))


def test_settle_time():
    assert waveform.settle_time(TIME, RINGING, 1.0, 5 * NS) == near(10 + 1 / 3)
    assert waveform.settle_time(TIME, RINGING, 1.0, 20 * NS) == 0.0
    assert waveform.settle_time(TIME, RINGING, -0.5, 0.0) == 0.0


def test_settle_time_fails():
    with pytest.raises(MeasureError):
        waveform.settle_time(TIME, SPIKES, 1.0, 0.0)
    with pytest.raises(MeasureError):
        waveform.settle_time(TIME, 2.0 - RINGING, 1.0, 5 * NS)
    with pytest.raises(MeasureError):
        waveform.settle_time(TIME, RINGING, 1.0, 41 * NS)


def latch_outputs():
    q = pwl((0, 1.8), (5, 1.8), (10, 0.0), (15, 0.0), (20, 1.8), (25, 1.8), (30, 0.0), (40, 0.0))
    qb = 1.8 - q

    # noise that would add false flips wherever q and qb are close
    close = np.abs(q - qb) < 0.1
    noise = np.where(np.arange(TIME.size) % 2 == 0, 0.03, -0.03)
    return q + np.where(close, noise, 0.0), qb


def test_sign_changes_ignore_noise_at_crossing():
    q, qb = latch_outputs()
    raw = np.count_nonzero(np.diff(np.sign(q - qb)) != 0)

    assert raw > 3
    assert waveform.sign_changes(TIME, q, qb) == 3
    assert waveform.sign_changes(TIME, qb, q) == 3
    assert waveform.sign_changes(TIME, q, qb, start=12 * NS) == 2
    assert waveform.sign_changes(TIME, q, qb, start=35 * NS) == 0


def test_sign_changes_fail_when_undecided():
    with pytest.raises(MeasureError):
        waveform.sign_changes(TIME, FLAT, FLAT + 0.05)
    with pytest.raises(MeasureError):
        waveform.sign_changes(TIME, FLAT, FLAT, start=41 * NS)
