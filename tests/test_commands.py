import pytest

from gatedriver import commands, trim


def test_bits_are_binary_with_trim0_first():
    assert commands.bits(6) == {"bit0": 0, "bit1": 1, "bit2": 1}
    assert commands.bits(1) == {"bit0": 1, "bit1": 0, "bit2": 0}


@pytest.mark.parametrize("a,b,expected", [(280.0, -1440.0, 2), (-100.0, -1440.0, 7)])
def test_production_trim_simulates_each_code_once(monkeypatch, tmp_path, a, b, expected):
    simulated = []

    def simulate(self, code):
        simulated.append(code)
        return a + b / trim.current(code)

    monkeypatch.setattr(commands.Distortion, "simulate", simulate)
    measure = commands.Distortion(commands.trim_condition("tt"), tmp_path)
    if expected == 7:
        with pytest.raises(trim.TrimOutOfRange):
            commands.production_trim(measure)
    else:
        assert commands.production_trim(measure).code == expected
    assert sorted(simulated) == sorted(set(simulated))
    assert simulated[:2] in ([0, 7], [7, 0])


# CROSSINGS AND MISMATCH TABLES

ROWS = [
    {"name": "delay_rise", "figure": "delay.tplh_ns", "max": 3.5, "unit": "ns"},
    {"name": "pulse_10ns_high", "figure": "short_pulse.gate_high_pct", "min": 90, "unit": "%"},
    {"name": "distortion_trimmed", "figure": "distortion.trimmed_ps", "min": -200, "max": 200, "unit": "ps"},
    {"name": "function", "figure": "function.errors", "max": 0},
]


def test_binding_rows_leave_out_stretch_corner_and_mismatch_rows():
    names = {row["name"] for row in commands.binding_rows()}
    assert {"delay_rise", "pulse_10ns_low", "supply_step_latch", "powerup_high", "function"} <= names
    assert not names & {"delay_rise_slow_stretch", "distortion_trimmed_stretch", "power",
                        "function_typical", "pulse_10ns_low_mismatch", "distortion_untrimmed"}


@pytest.mark.parametrize("value,met", [(3.49, True), (3.51, False)])
def test_judge_holds_a_max(value, met):
    assert commands.judge("delay.tplh_ns", value, ROWS) == [("delay_rise", met, "at most 3.5 ns")]


@pytest.mark.parametrize("value,met", [(-201.0, False), (-199.0, True), (199.0, True), (201.0, False)])
def test_judge_holds_both_bounds(value, met):
    assert commands.judge("distortion.trimmed_ps", value, ROWS)[0][1] is met


def test_crossings_table_counts_failures_and_misses():
    tt = commands.Condition("tt", 1.8, 5.0, 27)
    results = {
        ("delay", tt): {"tplh_ns": 3.6},
        ("short_pulse", tt): {"gate_high_pct": 95.0},
        ("function", tt): commands.SimulationError("ngspice failed"),
    }
    table, failures, misses = commands.crossings_table(results, ROWS)
    assert (failures, misses) == (1, 1)
    assert "delay_rise missed" in table and "pulse_10ns_high met" in table
    assert "simulation failed: ngspice failed" in table


@pytest.mark.parametrize("hot", [(-150.0, 120.0), (120.0, -150.0)])
def test_mismatch_table_picks_the_largest_magnitude(hot):
    results = {
        seed: {"trim_code": 2, "residual_ps": 10.0, "d0_ps": -200.0, "note": "",
               "ss_hot_trimmed_ps": value, "ss_hot_errors": 0, "ss_cold_trimmed_ps": 0.0, "ss_cold_errors": seed - 1}
        for seed, value in zip((1, 2), hot)
    }
    _, worst, misses = commands.mismatch_table(results, ROWS)
    assert worst["ss_hot_trimmed_ps"] == (1 + hot.index(-150.0), -150.0)
    assert worst["ss_cold_errors"] == (2, 1)
    assert misses == ["seed 2 ss_cold: function missed (1, at most 0)"]
