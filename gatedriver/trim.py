import math
from dataclasses import dataclass
from numbers import Integral

BASE_UNITS = 3
CODES = range(8)
LIMIT_PS = 200.0


class TrimOutOfRange(Exception):
    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual_ps: float
    measured: dict[int, float]
    a: float
    b: float


def _finite(*values):
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"distortion values must be finite, got {values}")


# TRIM LAW

def current(code, base=BASE_UNITS):
    if isinstance(code, bool) or not isinstance(code, Integral) or code not in CODES:
        raise ValueError(f"trim code must be an integer from 0 to 7, not {code!r}")
    if isinstance(base, bool) or not isinstance(base, Integral) or base < 1:
        raise ValueError(f"base leg must be a positive whole number of units, not {base!r}")
    return base + int(code)


def fit(d0, d7, base=BASE_UNITS):
    _finite(d0, d7)
    low, high = current(0, base), current(7, base)
    b = (d0 - d7) / (1 / low - 1 / high)
    return d0 - b / low, b


def _law(a, b, code, base):
    return a + b / current(code, base)


def nulling_code(a, b, base=BASE_UNITS):
    _finite(a, b)
    first, last = CODES[0], CODES[-1]
    null = -b / a if b != 0 and a != 0 else 0.0
    if null <= 0:
        return min((first, last), key=lambda code: (abs(_law(a, b, code, base)), code))

    # Round halves up, since round() would send an exact half to the even unit
    units = math.floor(null + 0.5)
    return min(max(units - base, first), last)


# SEARCH

def search(measure, base=BASE_UNITS, limit_ps=LIMIT_PS):
    measured = {}

    def sample(code):
        if code not in measured:
            value = float(measure(code))
            if math.isnan(value):
                raise ValueError(f"measurement at code {code} returned NaN")
            _finite(value)
            measured[code] = value
        return measured[code]

    a, b = fit(sample(CODES[0]), sample(CODES[-1]), base)
    center = nulling_code(a, b, base)
    for code in (center, center - 1, center + 1):
        if code in CODES:
            sample(code)

    best = min(measured, key=lambda code: (abs(measured[code]), code))
    result = TrimResult(best, measured[best], dict(sorted(measured.items())), a, b)
    if best in (CODES[0], CODES[-1]) and abs(result.residual_ps) > limit_ps:
        raise TrimOutOfRange(
            f"best code {best} leaves a residual of {result.residual_ps:.1f} ps, "
            f"beyond the {limit_ps:.0f} ps limit", result)
    return result


def format_result(result):
    points = ", ".join(f"{code}: {value:.1f}" for code, value in sorted(result.measured.items()))
    return f"best code {result.code}, residual {result.residual_ps:.1f} ps (measured {points})"
