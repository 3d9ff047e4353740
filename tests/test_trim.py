import math
from collections import Counter

import pytest

from gatedriver import trim
from gatedriver.trim import TrimOutOfRange, TrimResult


def law(a, b, base=trim.BASE_UNITS):
    return lambda code: a + b / (base + code)


class Recorder:
    def __init__(self, measure):
        self.measure = measure
        self.calls = Counter()

    def __call__(self, code):
        self.calls[code] += 1
        return self.measure(code)


# TRIM LAW

def test_current_of_each_end():
    assert trim.current(0) == 3
    assert trim.current(7) == 10
    assert trim.current(2, base=4) == 6


@pytest.mark.parametrize("code", [-1, 8, 2.5, True, "3"])
def test_current_rejects_bad_code(code):
    with pytest.raises(ValueError):
        trim.current(code)


def test_fit_recovers_the_law():
    a, b = trim.fit(130 - 676 / 3, 130 - 676 / 10)

    assert a == pytest.approx(130.0)
    assert b == pytest.approx(-676.0)


@pytest.mark.parametrize("a, b, code", [
    (130.0, -676.0, 2),   # 5.2 units
    (100.0, -550.0, 3),   # 5.5 units rounds up
    (100.0, -450.0, 2),   # 4.5 units rounds up, not to the even unit
    (100.0, -549.0, 2),   # 5.49 units
    (300.0, -600.0, 0),   # 2 units, below the base leg
    (100.0, -2000.0, 7),  # 20 units, above the full scale
    (50.0, 0.0, 0),       # flat law, both ends equal
    (0.0, 100.0, 7),      # no null, code 7 is closer
    (300.0, 300.0, 7),    # null at a negative current
    (-300.0, -300.0, 7),
])
def test_nulling_code(a, b, code):
    assert trim.nulling_code(a, b) == code


# SEARCH

def test_interpolation_is_in_current_not_code():
    measure = law(130.0, -676.0)
    d0, d7 = measure(0), measure(7)
    linear = round(7 * d0 / (d0 - d7))

    result = trim.search(measure)

    assert linear == 4
    assert result.code == 2
    assert linear != result.code
    assert result.residual_ps == pytest.approx(-5.2)
    assert abs(measure(linear)) > 5 * abs(result.residual_ps)
    assert (result.a, result.b) == (pytest.approx(130.0), pytest.approx(-676.0))


def test_tie_goes_to_lower_code():
    table = {0: -120.0, 7: 60.0, 2: -10.0, 3: 25.0, 4: 10.0}

    result = trim.search(table.__getitem__)

    assert result.code == 2
    assert result.residual_ps == -10.0
    assert result.measured == table


@pytest.mark.parametrize("a, b, code, residual", [(500.0, -600.0, 0, 300.0), (300.0, 300.0, 7, 330.0)])
def test_end_code_outside_limit_fails(a, b, code, residual):
    with pytest.raises(TrimOutOfRange, match=rf"code {code} .*{residual:.1f} ps") as caught:
        trim.search(law(a, b))

    assert caught.value.result.code == code
    assert caught.value.result.residual_ps == pytest.approx(residual)


def test_end_code_inside_limit_passes():
    result = trim.search(law(50.0, 300.0))

    assert result.code == 7
    assert result.residual_ps == pytest.approx(80.0)
    with pytest.raises(TrimOutOfRange):
        trim.search(law(50.0, 300.0), limit_ps=50.0)


@pytest.mark.parametrize("a, b, codes", [
    (130.0, -676.0, {0, 1, 2, 3, 7}),
    (300.0, -900.0, {0, 1, 7}),
    (500.0, -600.0, {0, 1, 7}),
    (100.0, -1000.0, {0, 6, 7}),
    (300.0, 300.0, {0, 6, 7}),
    (0.0, 100.0, {0, 6, 7}),
])
def test_each_code_measured_once_within_range(a, b, codes):
    recorder = Recorder(law(a, b))

    try:
        measured = trim.search(recorder).measured
    except TrimOutOfRange as error:
        measured = error.result.measured

    assert set(recorder.calls) == codes
    assert set(measured) == codes
    assert max(recorder.calls.values()) == 1
    assert all(code in trim.CODES for code in recorder.calls)


@pytest.mark.parametrize("bad_code", [0, 7, 3])
def test_nan_from_measure_fails(bad_code):
    def measure(code):
        return math.nan if code == bad_code else law(130.0, -676.0)(code)

    with pytest.raises(ValueError, match=f"code {bad_code}"):
        trim.search(measure)


# REPORT

def test_format_result():
    result = TrimResult(3, -12.4, {7: 126.0, 0: -212.0, 2: -30.1, 3: -12.4, 4: 18.0}, 0.0, 0.0)

    assert trim.format_result(result) == (
        "best code 3, residual -12.4 ps (measured 0: -212.0, 2: -30.1, 3: -12.4, 4: 18.0, 7: 126.0)")
