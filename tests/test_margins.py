from pathlib import Path

import numpy as np
import pytest

from gatedriver import margins, waveform
from gatedriver.sim import SimulationError
from gatedriver.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
VDDH = 5.0


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, np.array(times) * 1e-9, values)


# BISECTION

def counted(threshold, rising=True):
    calls = []

    def passes(x):
        calls.append(x)
        return x <= threshold if rising else x >= threshold

    return passes, calls


def test_bisection_brackets_an_upper_limit():
    passes, calls = counted(0.8)
    search = margins.bisect(passes, 0.0, 1.5, 7)
    assert search.status == "bracketed"
    assert search.found <= 0.8 < search.failed
    assert search.failed - search.found == pytest.approx(1.5 / 2 ** 7)
    assert len(calls) == 7 + 2


def test_bisection_brackets_a_lower_limit():
    passes, _ = counted(1.3, rising=False)
    search = margins.bisect(passes, 10.0, 0.2, 8)
    assert search.found >= 1.3 > search.failed
    assert search.found - search.failed == pytest.approx(9.8 / 2 ** 8)


def test_bisection_start_that_fails_is_reported():
    passes, calls = counted(-0.1)
    search = margins.bisect(passes, 0.0, 1.5, 7)
    assert (search.status, search.found, calls) == ("start_fails", None, [0.0])
    assert "fails at the start" in margins.describe("tt", search, "V")


def test_bisection_that_passes_at_the_end_stops_there():
    passes, calls = counted(5.0)
    search = margins.bisect(passes, 0.5, 4.0, 6)
    assert (search.status, search.found, calls) == ("beyond", 4.0, [0.5, 4.0])
    assert margins.describe("tt", search, "V") is None


def crashing(crash_above, threshold):
    def passes(x):
        if x > crash_above:
            raise SimulationError("ngspice failed")
        return x <= threshold

    return passes


def test_bisection_past_a_crash_ends_on_a_judged_failure():
    search = margins.bisect(crashing(1.0, 0.8), 0.0, 1.5, 7)
    assert search.status == "bracketed"
    assert search.found <= 0.8 < search.failed <= 1.0


def test_bisection_bounded_by_a_crash_is_undecided():
    search = margins.bisect(crashing(0.6, 0.8), 0.0, 1.5, 7)
    assert search.status == "undecided"
    assert search.found <= 0.6 < search.failed < 0.8
    assert "could not be judged (ngspice failed)" in margins.describe("tt", search, "V")


def test_bisection_with_a_start_that_crashes_is_undecided():
    search = margins.bisect(crashing(-1.0, 0.8), 0.0, 1.5, 7)
    assert (search.status, search.found) == ("undecided", None)


# VSSH OFFSET

def offset_trace(vssh, low_margins, high_margins):
    # setting edge at 2 ns, then rises at 12 and 40 ns and falls at 30 and 50 ns
    time = np.linspace(0, 65e-9, 6501)
    vin = ramp(time, [(0, VDD), (2, VDD), (2.1, 0), (12, 0), (12.1, VDD), (30, VDD), (30.1, 0), (40, 0),
                      (40.1, VDD), (50, VDD), (50.1, 0), (65, 0)])
    high = [0.9 * VDDH + margin for margin in high_margins]
    low = [0.5 - margin for margin in low_margins]
    cap = ramp(time, [(0, VDDH), (3.5, VDDH), (5, 0), (13.5, 0), (15, high[0]), (31.5, high[0]), (33, low[0]),
                      (41.5, low[0]), (43, high[1]), (51.5, high[1]), (53, low[1]), (65, low[1])])
    full = np.full_like(time, 1.0)
    return {"time": time, "v(in)": vin, "v(cap)": cap + vssh, "v(vddl)": VDD * full,
            "v(vddh)": (VDDH + vssh) * full, "v(vssh)": vssh * full}


def test_offset_margin_from_a_case_file():
    # VSSH 0.8 V above VSSL, worst edge the second rise at 0.25 V past its rail
    trace = waveform.load(CASES / "vssh_offset.txt")
    assert margins.offset_margin(trace) == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("vssh", [0.8, -0.8])
@pytest.mark.parametrize("low_margins,high_margins,worst", [((0.3, 0.1), (0.4, 0.2), 0.1),
                                                             ((0.3, 0.4), (0.15, 0.2), 0.15)])
def test_offset_margin_takes_the_worst_edge_from_vssh(vssh, low_margins, high_margins, worst):
    trace = offset_trace(vssh, low_margins, high_margins)
    assert margins.offset_margin(trace) == pytest.approx(worst, abs=1e-3)


def test_offset_missed_edge_is_negative():
    trace = offset_trace(0.5, (0.3, 0.3), (0.3, -1.0))
    assert margins.offset_margin(trace) == pytest.approx(-1.0, abs=1e-3)


def test_offset_without_vssh_fails():
    with pytest.raises(MeasureError):
        margins.offset_margin(waveform.load(CASES / "vssh_offset_no_vssh.txt"))


def test_offset_with_an_edge_missing_from_the_input_fails():
    trace = offset_trace(0.0, (0.3, 0.3), (0.3, 0.3))
    trace["v(in)"] = np.where(trace["time"] > 45e-9, VDD, trace["v(in)"])
    with pytest.raises(MeasureError):
        margins.offset_margin(trace)


def test_garbled_trace_fails():
    with pytest.raises(MeasureError):
        waveform.load(CASES / "garbled.txt")


# SUPPLY STEPS

def latch_trace(flip=None, collapse=None, wrong_start=False):
    time = np.linspace(0, 100e-9, 10001)
    vddh = ramp(time, [(0, VDDH), (60, VDDH), (60.2, VDDH - 3), (80, VDDH - 3), (80.2, VDDH), (100, VDDH)])
    vssh = np.zeros_like(time)
    trace = {"time": time, "v(vddh)": vddh, "v(vssh)": vssh}
    for name, high in (("high", True), ("low", False)):
        q, qb = (vddh, vssh) if high != wrong_start else (vssh, vddh)
        trace[f"v(x{name}.q)"], trace[f"v(x{name}.qb)"] = q.copy(), qb.copy()
    if flip:
        after = time > 65e-9
        trace[f"v(x{flip}.q)"], trace[f"v(x{flip}.qb)"] = (np.where(after, trace[f"v(x{flip}.qb)"], trace[f"v(x{flip}.q)"]),
                                                          np.where(after, trace[f"v(x{flip}.q)"], trace[f"v(x{flip}.qb)"]))
    if collapse:
        node = "q" if collapse == "high" else "qb"
        trace[f"v(x{collapse}.{node})"] = trace[f"v(x{collapse}.{node})"] - ramp(time, [(0, 0), (25, 0), (26, 4.5), (35, 4.5), (36, 0), (100, 0)])
    return trace


def test_latches_that_hold_lose_nothing():
    assert margins.latch_state_losses(latch_trace()) == 0


@pytest.mark.parametrize("name", ["high", "low"])
def test_a_flip_in_either_instance_counts(name):
    assert margins.latch_state_losses(latch_trace(flip=name)) == 1


@pytest.mark.parametrize("name", ["high", "low"])
def test_a_collapse_in_either_instance_counts(name):
    assert margins.latch_state_losses(latch_trace(collapse=name)) == 1


def test_latches_set_the_wrong_way_fail():
    with pytest.raises(MeasureError):
        margins.latch_state_losses(latch_trace(wrong_start=True))


def test_latch_trace_without_a_node_fails():
    trace = latch_trace()
    del trace["v(xlow.qb)"]
    with pytest.raises(MeasureError):
        margins.latch_state_losses(trace)


# PULSE WIDTH

def pulse_trace(polarity, width_ns, reach=0.1, back=True):
    # a pulse from 15.05 ns at in, the gate following 2 ns later
    time = np.linspace(0, 50e-9, 50001)
    idle, active = (VDD, 0.0) if polarity == "low" else (0.0, VDD)
    gate_idle, gate_active = (VDDH, reach) if polarity == "low" else (0.0, VDDH - reach)
    end = 15.0 + width_ns
    vin = ramp(time, [(0, active), (2, active), (2.1, idle), (15, idle), (15.1, active), (end, active), (end + 0.1, idle), (50, idle)])
    gate_return = gate_idle if back else gate_active
    hold = max(end + 1, 17.6)
    cap = ramp(time, [(0, gate_idle), (16, gate_idle), (17.5, gate_active), (hold, gate_active), (hold + 1.5, gate_return), (50, gate_return)])
    full = np.full_like(time, 1.0)
    return {"time": time, "v(in)": vin, "v(cap)": cap, "v(vddl)": VDD * full, "v(vddh)": VDDH * full}


@pytest.mark.parametrize("polarity", ["low", "high"])
@pytest.mark.parametrize("width", [3.0, 1.2])
def test_pulse_width_and_pass(polarity, width):
    response = margins.pulse_response(pulse_trace(polarity, width), polarity)
    assert response.width_ns == pytest.approx(width, abs=1e-3)
    assert response.passed and not response.held


@pytest.mark.parametrize("polarity", ["low", "high"])
def test_pulse_short_of_the_rail_fails(polarity):
    # 0.7 V from the rail: above 0.5 V for a low pulse, below 90 % of VDDH for a high one
    response = margins.pulse_response(pulse_trace(polarity, 3.0, reach=0.7), polarity)
    assert response.width_ns == pytest.approx(3.0, abs=1e-3)
    assert not response.passed and not response.held


@pytest.mark.parametrize("polarity", ["low", "high"])
def test_pulse_that_does_not_return_fails_and_holds(polarity):
    response = margins.pulse_response(pulse_trace(polarity, 3.0, back=False), polarity)
    assert not response.passed and response.held


def test_pulse_of_the_other_polarity_fails():
    with pytest.raises(MeasureError):
        margins.pulse_response(pulse_trace("high", 3.0), "low")


def test_pulse_without_the_gate_fails():
    trace = pulse_trace("low", 3.0)
    del trace["v(cap)"]
    with pytest.raises(MeasureError):
        margins.pulse_response(trace, "low")


# COMMANDS

def fake_simulate(make):
    calls = []

    def simulate(self, bench, corner, label, params=None):
        calls.append((bench, corner, dict(params or {})))
        return make(corner, params or {})

    return simulate, calls


def read_rows(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    table = [line.split(",") for line in lines if not line.startswith("#")]
    return comments, table[0], table[1:]


def test_offset_command_searches_both_directions(monkeypatch, tmp_path):
    # the gate misses the 10 ns high pulse beyond 0.6 V above VSSL and 0.9 V below it
    def make(corner, params):
        offset = params["offset"]
        missed = offset > 0.6 or offset < -0.9
        return offset_trace(offset, (0.3, 0.3), (0.3, -0.5 if missed else 0.3))

    simulate, calls = fake_simulate(make)
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "offset.csv"
    assert margins.main(["offset", "--corner", "tt", "--jobs", "1", "--out", str(out)]) == 0
    comments, header, rows = read_rows(out)
    assert header == ["corner", "direction", "largest_offset_v", "searched_to_v"]
    found = {row[1]: float(row[2]) for row in rows}
    assert 0.6 - 0.012 < found["above"] <= 0.6
    assert 0.9 - 0.012 < found["below"] <= 0.9
    assert comments[0].startswith("# Generated by make offset") and "extracted" in comments[1]
    assert len(calls) == 2 * (7 + 2)


def test_offset_command_records_a_start_that_fails(monkeypatch, tmp_path):
    simulate, _ = fake_simulate(lambda corner, params: offset_trace(params["offset"], (0.3, -0.2), (0.3, 0.3)))
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "offset.csv"
    assert margins.main(["offset", "--corner", "ss_cold", "--jobs", "1", "--out", str(out)]) == 1
    comments, _, rows = read_rows(out)
    assert [row[2] for row in rows] == ["none", "none"]
    assert sum("Failed: ss_cold" in line for line in comments) == 2


def test_step_command_caps_the_step_that_shrinks_the_domain(monkeypatch, tmp_path):
    simulate, calls = fake_simulate(lambda corner, params: latch_trace())
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "steps.csv"
    assert margins.main(["steps", "--corner", "ss_hot", "--jobs", "2", "--out", str(out)]) == 0
    _, header, rows = read_rows(out)
    assert header == ["corner", "supply", "edge_ns", "largest_step_v", "searched_to_v"]
    assert sorted((row[1], row[2], row[3]) for row in rows) == [("vddh", "0.2", "4.000"), ("vddh", "2", "4.000"),
                                                               ("vssh", "0.2", "4.000"), ("vssh", "2", "4.000")]
    at_end = [params for _, _, params in calls if 4.0 in params.values()]
    assert {"vddh_up": 4.0, "vddh_down": 3.5, "edge": "2n"} in at_end
    assert {"vssh_up": 3.5, "vssh_down": 4.0, "edge": "0.2n"} in at_end


def test_pulse_command_reports_the_width_at_the_input(monkeypatch, tmp_path):
    # the gate follows pulses of at least 1.5 ns, and in is 30 ps longer than the source
    def make(corner, params):
        width = float(params["width"])
        polarity = "high" if params["high"] else "low"
        return pulse_trace(polarity, width + 0.03, reach=0.1 if width >= 1.5 else 1.0)

    simulate, _ = fake_simulate(make)
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "pulses.csv"
    assert margins.main(["pulses", "--corner", "tt", "--jobs", "1", "--out", str(out)]) == 0
    _, _, rows = read_rows(out)
    for row in rows:
        assert 1.53 <= float(row[2]) < 1.53 + 0.04
        assert float(row[3]) == pytest.approx(9.95 / 2 ** 8, abs=1e-3)
        assert row[4] == "0"


def test_pulse_command_lists_a_gate_held_after_the_pulse(monkeypatch, tmp_path):
    # below 1 ns the high pulse leaves the gate at VDDH
    def make(corner, params):
        width = float(params["width"])
        polarity = "high" if params["high"] else "low"
        return pulse_trace(polarity, width, back=width >= 1.0 or polarity == "low")

    simulate, _ = fake_simulate(make)
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "pulses.csv"
    assert margins.main(["pulses", "--corner", "ss_cold", "--jobs", "1", "--out", str(out)]) == 0
    comments, _, rows = read_rows(out)
    held = [line for line in comments if line.startswith("# Gate held")]
    assert len(held) == 1 and "ss_cold, high pulse" in held[0] and "VDDH" in held[0]
    assert dict((row[1], row[2]) for row in rows)["low"] == "0.050"
    counts = dict((row[1], int(row[4])) for row in rows)
    assert counts["low"] == 0 and counts["high"] >= 1


def test_bias_delay_command_keeps_the_edges_apart(monkeypatch, tmp_path):
    # rising delay 1.95 ns, falling delay 1.45 ns, and no falling edge at ff_cold
    def make(corner, params, bench):
        time = np.linspace(0, 60e-9, 60001)
        vin = ramp(time, [(0, VDD), (2, VDD), (2.1, 0), (10, 0), (10.1, VDD), (35, VDD), (35.1, 0), (60, 0)])
        last = VDDH if corner == "ff_cold" and bench == "bias_open_delay" else 0.0
        cap = ramp(time, [(0, VDDH), (4, VDDH), (5, 0), (11, 0), (13, VDDH), (36, VDDH), (37, last), (60, last)])
        full = np.full_like(time, 1.0)
        return {"time": time, "v(in)": vin, "v(cap)": cap, "v(vddl)": VDD * full, "v(vddh)": VDDH * full}

    def simulate(self, bench, corner, label, params=None):
        return make(corner, params, bench)

    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "bias.csv"
    assert margins.main(["bias_delay", "--corner", "tt,ff_cold", "--jobs", "2", "--out", str(out)]) == 1
    comments, header, rows = read_rows(out)
    assert header == ["corner", "tplh_ns", "tphl_ns"]
    assert rows == [["tt", "1.950", "1.450"], ["ff_cold", "none", "none"]]
    assert any(line.startswith("# Failed: ff_cold") for line in comments)
    assert any(line.startswith("# With 10 uA into ibias") and "tt: tplh 1.950 ns, tphl 1.450 ns" in line
               for line in comments)


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        margins.main(["offset", "--corner", "tt,nokit"])


def test_result_row_that_does_not_fit_fails(tmp_path):
    with pytest.raises(ValueError):
        margins.write_results(tmp_path / "bad.csv", margins.BiasDelaySweep, [["tt", "1.0"]], [])
    with pytest.raises(ValueError):
        margins.write_results(tmp_path / "bad.csv", margins.BiasDelaySweep, [["tt", "1,0", "2.0"]], [])


def wire_trace(peak, follows=True):
    # one high pulse that the gate follows, or not, and a VDDH that rings up to peak
    time = np.linspace(0, 200e-9, 4001)
    vin = np.interp(time, [0, 10e-9, 10.1e-9, 100e-9, 100.1e-9, 200e-9], [0, 0, 1.8, 1.8, 0, 0])
    high = 5.0 if follows else 0.2
    cap = np.interp(time, [0, 12e-9, 13e-9, 102e-9, 103e-9, 200e-9], [0, 0, high, high, 0, 0])
    vddh = np.interp(time, [0, 13e-9, 14e-9, 16e-9, 200e-9], [5.0, 5.0, peak, 5.0, 5.0])
    return {"time": time, "v(in)": vin, "v(cap)": cap, "v(vddl)": np.full_like(time, 1.8), "v(vddh)": vddh,
            "v(vssh)": np.zeros_like(time)}


def inductance(params):
    return float(params["lbond"].rstrip("n"))


def test_bond_wire_command_finds_the_largest_inductance(monkeypatch, tmp_path):
    # VDDH rings 0.2 V higher for every nH, so 5.5 V is reached at 2.5 nH
    simulate, calls = fake_simulate(lambda corner, params: wire_trace(5.0 + 0.2 * inductance(params)))
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "bond_wire.csv"
    assert margins.main(["bond_wire", "--corner", "tt", "--jobs", "1", "--out", str(out)]) == 0
    comments, header, rows = read_rows(out)
    assert header == ["corner", "largest_nh", "searched_to_nh", "span_max_v", "span_min_v", "vssh_max_v", "vssh_min_v"]
    (row,) = rows
    assert 2.5 - 0.3 < float(row[1]) <= 2.5
    assert float(row[3]) == pytest.approx(5.4, abs=2e-3) and float(row[4]) == pytest.approx(5.0, abs=2e-3)
    assert calls[0][2] == {"lbond": "2.0000n"}


@pytest.mark.parametrize("trace", [lambda params: wire_trace(5.6), lambda params: wire_trace(5.2, follows=False)])
def test_bond_wire_start_that_fails_is_a_finding(monkeypatch, tmp_path, trace):
    simulate, _ = fake_simulate(lambda corner, params: trace(params))
    monkeypatch.setattr(margins.Sweep, "simulate", simulate)
    out = tmp_path / "bond_wire.csv"
    assert margins.main(["bond_wire", "--corner", "ff_cold", "--jobs", "1", "--out", str(out)]) == 0
    comments, _, rows = read_rows(out)
    assert rows[0][1] == "none"
    assert any(line.startswith("# No inductance from 0.5 nH passed at ff_cold") for line in comments)
    assert not any("Failed" in line for line in comments)
