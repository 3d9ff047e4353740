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
