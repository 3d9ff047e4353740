import math
import re
from pathlib import Path

import numpy as np
import pytest

from gatedriver import characterise, figures, model, waveform
from gatedriver.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
FIXTURE = Path(__file__).parent.parent / "benches" / "fixture.spice"
VDDH = 5.0


def law(a, k, code):
    return a + k / (3 + code)


def core(rise, fall):
    return {"tplh_ns": rise * 1e9, "tphl_ns": fall * 1e9}


# OUTPUT STAGE

def test_load_matches_the_testbench_fixture():
    text = FIXTURE.read_text()
    assert re.search(r"^CPAD gate 0 1p\b", text, re.M)
    assert re.search(r"^RSER gate cap 5\b", text, re.M)
    assert re.search(r"^CSW cap 0 10p\b", text, re.M)
    assert (model.PAD_F, model.SERIES_OHM, model.SWITCH_F) == (1e-12, 5.0, 10e-12)


def test_ladder_tends_to_one_rc_when_the_switch_dominates():
    # 10 kohm against 11 pF: one time constant of 110 ns, the 5 ohm is lost in it
    delay, transition = model.ladder_times(10e3)
    assert delay == pytest.approx(math.log(2) * 110e-9, rel=1e-3)
    assert transition == pytest.approx(math.log(9) * 110e-9, rel=1e-3)


def test_ladder_starts_at_zero_and_settles_at_one():
    assert model.ladder_step(30, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert model.ladder_step(30, 1e-6) == pytest.approx(1.0, abs=1e-9)


def test_resistance_recovered_from_its_transition():
    for resistance in (12.0, 27.3, 41.0):
        assert model.fit_resistance(model.ladder_times(resistance)[1]) == pytest.approx(resistance, rel=1e-6)


def test_twice_the_transition_is_not_twice_the_resistance_into_the_series_part():
    single = model.fit_resistance(0.8e-9)
    double = model.fit_resistance(1.6e-9)
    assert double > 2 * single


def test_transition_faster_than_the_load_allows_fails():
    with pytest.raises(model.FitError):
        model.fit_resistance(1e-12)


# CORE LAW

def test_known_trim_law_recovered():
    a, k, rise = 0.55e-9, 1.12e-9, 0.80e-9
    t_rise, a_fit, k_fit = model.fit_core(core(rise, law(a, k, 0)), core(rise, law(a, k, 7)))
    assert (t_rise, a_fit, k_fit) == pytest.approx((rise, a, k), rel=1e-9)
    parameters = model.Parameters(t_rise, a_fit, k_fit, 0.6e-9, 0.6e-9, 27, 33)
    assert parameters.core_fall(3) == pytest.approx(law(a, k, 3), rel=1e-9)


def test_falling_delay_doubled_moves_the_law():
    a, k = 0.55e-9, 1.12e-9
    _, _, k_right = model.fit_core(core(0.8e-9, law(a, k, 0)), core(0.8e-9, law(a, k, 7)))
    _, _, k_wrong = model.fit_core(core(0.8e-9, 2 * law(a, k, 0)), core(0.8e-9, law(a, k, 7)))
    assert k_wrong > 4 * k_right
    with pytest.raises(model.FitError):
        model.fit_core(core(0.8e-9, law(a, k, 0)), core(0.8e-9, 2 * law(a, k, 7)))


def test_swapped_edges_fail():
    # with rising and falling swapped the code moves the rising delay, which the law cannot hold
    a, k = 0.55e-9, 1.12e-9
    with pytest.raises(model.FitError):
        model.fit_core({"tplh_ns": law(a, k, 0) * 1e9, "tphl_ns": 0.8}, {"tplh_ns": law(a, k, 7) * 1e9, "tphl_ns": 0.8})


def test_codes_in_the_wrong_order_fail():
    a, k = 0.55e-9, 1.12e-9
    with pytest.raises(model.FitError):
        model.fit_core(core(0.8e-9, law(a, k, 7)), core(0.8e-9, law(a, k, 0)))


@pytest.mark.parametrize("broken", [{}, {"tplh_ns": 0.8}, {"tplh_ns": 0.8, "tphl_ns": math.nan},
                                    {"tplh_ns": "0.8", "tphl_ns": 1.0}, {"tplh_ns": -0.8, "tphl_ns": 1.0}])
def test_missing_or_garbled_core_figures_fail(broken):
    with pytest.raises(model.FitError):
        model.fit_core(broken, core(0.8e-9, 0.7e-9))


# DRIVER

def test_known_driver_recovered():
    r_up, r_down, inner_rise, inner_fall = 27.0, 33.0, 0.64e-9, 0.65e-9
    driver = {
        "tplh_ns": (inner_rise + model.ladder_times(r_up)[0]) * 1e9,
        "tphl_ns": (inner_fall + model.ladder_times(r_down)[0]) * 1e9,
        "rise_ns": model.ladder_times(r_up)[1] * 1e9,
        "fall_ns": model.ladder_times(r_down)[1] * 1e9,
    }
    fitted = model.fit_driver(driver)
    assert fitted == pytest.approx((inner_rise, inner_fall, r_up, r_down), rel=1e-6)


def test_driver_faster_than_its_output_stage_fails():
    with pytest.raises(model.FitError):
        model.fit_driver({"tplh_ns": 0.05, "tphl_ns": 0.05, "rise_ns": 0.8, "fall_ns": 0.9})


def test_driver_without_edges_fails():
    with pytest.raises(model.FitError):
        model.fit_driver({"tplh_ns": 1.0, "tphl_ns": 1.0})


def test_card_names_every_parameter():
    card = model.Parameters(1e-9, 0.5e-9, 1.1e-9, 0.6e-9, 0.7e-9, 27, 33).card()
    assert card.startswith(".model gatemodel bondpadgatedriver_va ")
    for name in ("t_core_rise=1e-09", "a_fall=5e-10", "k_fall=1.1e-09", "t_driver_rise=6e-10",
                 "t_driver_fall=7e-10", "r_up=27", "r_down=33"):
        assert name in card


# AGREEMENT

def figures_at(tplh, tphl, d):
    return {"tplh_ns": tplh, "tphl_ns": tphl, "d_ps": d}


def test_agreement_known_errors():
    circuit = {0: figures_at(2.0, 2.2, -200), 3: figures_at(2.0, 2.0, 0), 7: figures_at(2.0, 1.9, 100)}
    predicted = {0: figures_at(2.1, 2.2, -190), 3: figures_at(2.0, 2.0, 40), 7: figures_at(2.0, 1.9, 100)}
    delay_error, d_error = model.agreement(predicted, circuit)
    assert delay_error == pytest.approx(5.0)
    assert d_error == pytest.approx(40.0)


def test_agreement_takes_the_worst_in_either_order():
    circuit = {code: figures_at(2.0, 2.0, 0) for code in model.CHECK_CODES}
    first = {0: figures_at(2.2, 2.0, 30), 3: figures_at(2.0, 1.9, -50), 7: figures_at(2.0, 2.0, 0)}
    second = {0: figures_at(2.0, 1.9, -50), 3: figures_at(2.2, 2.0, 30), 7: figures_at(2.0, 2.0, 0)}
    assert model.agreement(first, circuit) == pytest.approx((10.0, 50.0))
    assert model.agreement(second, circuit) == pytest.approx((10.0, 50.0))


def test_agreement_sees_a_swapped_edge():
    circuit = {code: figures_at(2.0, 1.5, -500) for code in model.CHECK_CODES}
    swapped = {code: figures_at(1.5, 2.0, 500) for code in model.CHECK_CODES}
    delay_error, d_error = model.agreement(swapped, circuit)
    assert delay_error == pytest.approx(100 * 0.5 / 1.5)
    assert d_error == pytest.approx(1000)


def test_agreement_of_identical_runs_fails():
    # Figures equal to the last digit mean that the model's runs simulated the transistors.
    circuit = {0: figures_at(2.0, 2.2, -200), 3: figures_at(2.0, 2.0, 0), 7: figures_at(2.0, 1.9, 100)}
    with pytest.raises(model.FitError, match="did not simulate the model"):
        model.agreement({code: dict(values) for code, values in circuit.items()}, circuit)


def test_agreement_missing_code_fails():
    circuit = {code: figures_at(2.0, 2.0, 0) for code in model.CHECK_CODES}
    with pytest.raises(model.FitError):
        model.agreement({0: figures_at(2.0, 2.0, 0), 7: figures_at(2.0, 2.0, 0)}, circuit)


def test_agreement_nan_fails():
    circuit = {code: figures_at(2.0, 2.0, 0) for code in model.CHECK_CODES}
    predicted = dict(circuit)
    predicted[3] = figures_at(2.0, 2.0, math.nan)
    with pytest.raises(model.FitError):
        model.agreement(predicted, circuit)


# BLOCK TRACES

def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def driver_trace():
    time = np.linspace(0, 30e-9, 30001)
    q = ramp(time, [(0, VDDH), (2e-9, VDDH), (2.2e-9, 0), (10e-9, 0), (10.4e-9, VDDH), (20e-9, VDDH), (20.2e-9, 0)])
    cap = ramp(time, [(0, VDDH), (3e-9, VDDH), (4e-9, 0), (11e-9, 0), (12e-9, VDDH), (21.5e-9, VDDH), (22.5e-9, 0)])
    return {"time": time, "v(q)": q, "v(cap)": cap, "v(vddh)": np.full_like(time, VDDH)}


def test_driver_delay_known_edges():
    result = figures.driver_delay_figures(driver_trace())
    assert result["tplh_ns"] == pytest.approx(11.5 - 10.2, abs=2e-3)
    assert result["tphl_ns"] == pytest.approx(22.0 - 20.1, abs=2e-3)
    assert result["rise_ns"] == pytest.approx(0.8, abs=2e-3)
    assert result["fall_ns"] == pytest.approx(0.8, abs=2e-3)


def test_driver_delay_with_inverted_output_fails():
    data = driver_trace()
    data["v(cap)"] = VDDH - data["v(cap)"]
    with pytest.raises(MeasureError):
        figures.driver_delay_figures(data)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "no_such_trace.txt"])
def test_garbled_or_missing_block_trace_fails(name):
    with pytest.raises(MeasureError):
        figures.driver_delay_figures(waveform.load(CASES / name))


def test_latch_node_source_replays_the_edges():
    data = driver_trace()
    text = characterise.latch_node_source(data)
    assert text.startswith("VQ q 0 pwl(\n")
    points = np.array([[float(x) for x in line.split()[1:]] for line in text.splitlines()[1:-1]])
    assert points[0] == pytest.approx([0.0, VDDH])
    assert points[-1] == pytest.approx([30e-9, 0.0], abs=1e-12)
    assert len(points) < len(data["time"]) / 10
    replay = np.interp(data["time"], points[:, 0], points[:, 1])
    assert np.max(np.abs(replay - data["v(q)"])) < 2 * characterise.RECORD_STEP_V


def test_latch_node_source_needs_q():
    data = driver_trace()
    del data["v(q)"]
    with pytest.raises(MeasureError):
        characterise.latch_node_source(data)


# DUTY TRANSFER

def duty_trace(duties, delay_rise=2e-9, delay_fall=1.8e-9):
    lead, period = characterise.LEAD_S, characterise.PERIOD_S
    time = np.linspace(0, lead + len(duties) * period, 40 * len(duties) * 1000 + 1)
    vin_points, cap_points = [(0, 1.8), (2e-9, 1.8), (2.1e-9, 0)], [(0, VDDH), (4e-9, VDDH), (4.5e-9, 0)]
    for index, duty in enumerate(duties):
        start, fall = lead + index * period, lead + index * period + duty / 100 * period
        vin_points += [(start, 0), (start + 0.1e-9, 1.8), (fall, 1.8), (fall + 0.1e-9, 0)]
        cap_points += [(start + delay_rise - 0.2e-9, 0), (start + delay_rise + 0.3e-9, VDDH),
                       (fall + delay_fall - 0.2e-9, VDDH), (fall + delay_fall + 0.3e-9, 0)]
    return {"time": time, "v(in)": ramp(time, vin_points), "v(cap)": ramp(time, cap_points),
            "v(vddl)": np.full_like(time, 1.8), "v(vddh)": np.full_like(time, VDDH)}


def test_duty_known_transfer():
    duties = (50, 90, 99)
    result = figures.duty_figures(duty_trace(duties), characterise.LEAD_S, characterise.PERIOD_S, len(duties))
    for duty, (measured_in, measured_out) in zip(duties, result):
        assert measured_in == pytest.approx(duty, abs=1e-4)
        # the gate's high time loses the rising delay and gains the falling one
        assert measured_out == pytest.approx(duty + 100 * (1.8e-9 - 2e-9) / 1e-6, abs=1e-4)


def test_duty_with_a_missed_period_fails():
    duties = (50, 90)
    data = duty_trace(duties)
    late = data["time"] > characterise.LEAD_S + characterise.PERIOD_S
    data["v(cap)"][late] = 0.0
    with pytest.raises(MeasureError):
        figures.duty_figures(data, characterise.LEAD_S, characterise.PERIOD_S, len(duties))


def test_duty_trace_too_short_fails():
    duties = (50, 90)
    with pytest.raises(MeasureError):
        figures.duty_figures(duty_trace(duties), characterise.LEAD_S, characterise.PERIOD_S, 3)


def test_pwm_source_edges():
    text = characterise.pwm_source((50, 99), 1.8)
    points = [[float(x) for x in line.split()[1:]] for line in text.splitlines()[1:-1]]
    times = [time for time, _ in points]
    assert times == sorted(times)
    lead = characterise.LEAD_S
    assert [lead + 0.5e-6, 1.8] in [[pytest.approx(t, abs=1e-15), v] for t, v in points]
    assert any(abs(t - (lead + 1e-6 + 0.99e-6)) < 1e-15 and v == 1.8 for t, v in points)
