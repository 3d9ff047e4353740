import math
from dataclasses import dataclass, fields

import numpy as np

from gatedriver import trim

# gate_load of the testbenches (benches/fixture.spice)
PAD_F = 1e-12
SERIES_OHM = 5.0
SWITCH_F = 10e-12

FIT_CODES = (0, 7)
CHECK_CODES = (0, 3, 7)
SEARCH_STEPS = 64


class FitError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


# OUTPUT STAGE INTO THE GATE LOAD

def ladder_response(resistance):
    """Voltage on the switch capacitor, as a share of the swing, against time after the output
    switches through resistance into pad capacitance, series resistor and switch capacitance."""
    resistance = _positive("on-resistance", resistance)
    system = np.array([
        [-(1 / resistance + 1 / SERIES_OHM) / PAD_F, 1 / (SERIES_OHM * PAD_F)],
        [1 / (SERIES_OHM * SWITCH_F), -1 / (SERIES_OHM * SWITCH_F)],
    ])
    rates, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, -np.ones(2)) * vectors[1]
    return lambda time: 1 + float(np.real(np.sum(weights * np.exp(rates * time))))


def ladder_step(resistance, time):
    return ladder_response(resistance)(time)


def ladder_crossing(response, resistance, share):
    # The ladder has real poles, so its step response rises monotonically.
    low, high = 0.0, 50 * (resistance + SERIES_OHM) * (PAD_F + SWITCH_F)
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if response(middle) < share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ladder_times(resistance):
    """50 % delay and 10 to 90 % transition time at the switch capacitor."""
    response = ladder_response(resistance)
    low, middle, high = (ladder_crossing(response, resistance, share) for share in (0.1, 0.5, 0.9))
    return middle, high - low


def fit_resistance(transition_s):
    transition_s = _positive("transition time", transition_s)
    low, high = 1e-3, 1e5
    if not ladder_times(low)[1] < transition_s < ladder_times(high)[1]:
        raise FitError(f"a transition of {transition_s:.4g} s lies outside what an output resistance can give")
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if ladder_times(middle)[1] < transition_s:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    t_core_rise: float
    a_fall: float
    k_fall: float
    t_driver_rise: float
    t_driver_fall: float
    r_up: float
    r_down: float

    def core_fall(self, code):
        return self.a_fall + self.k_fall / trim.current(code)

    def card(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))
        return f".model gatemodel bondpadgatedriver_va {values}"

    def figures(self):
        return {
            "t_core_rise_ns": self.t_core_rise * 1e9,
            "a_fall_ns": self.a_fall * 1e9,
            "k_fall_ns": self.k_fall * 1e9,
            "t_driver_rise_ns": self.t_driver_rise * 1e9,
            "t_driver_fall_ns": self.t_driver_fall * 1e9,
            "r_up_ohm": self.r_up,
            "r_down_ohm": self.r_down,
        }


def _edges(name, figures):
    try:
        return _positive(f"{name} tplh_ns", figures["tplh_ns"]) * 1e-9, _positive(f"{name} tphl_ns", figures["tphl_ns"]) * 1e-9
    except (KeyError, TypeError) as error:
        raise FitError(f"{name} lacks its delays ({error})") from error


def fit_core(code0, code7):
    """Rising delay and the falling law a + K/(3 + code) from the core at codes 0 and 7."""
    rise0, fall0 = _edges("core at code 0", code0)
    rise7, fall7 = _edges("core at code 7", code7)
    k_fall = (fall0 - fall7) / (1 / trim.current(0) - 1 / trim.current(7))
    a_fall = fall0 - k_fall / trim.current(0)
    if k_fall <= 0:
        raise FitError(f"the falling delay does not shrink with the trim current (code 0 {fall0:.4g} s, code 7 {fall7:.4g} s)")
    if a_fall <= 0:
        raise FitError(f"the fitted falling delay at infinite current is {a_fall:.4g} s")
    return 0.5 * (rise0 + rise7), a_fall, k_fall


def fit_driver(driver):
    """On-resistances from the edges at the capacitor, and the rest of each delay inside the driver."""
    tplh, tphl = _edges("driver", driver)
    try:
        r_up = fit_resistance(driver["rise_ns"] * 1e-9)
        r_down = fit_resistance(driver["fall_ns"] * 1e-9)
    except (KeyError, TypeError) as error:
        raise FitError(f"driver lacks its edges ({error})") from error
    inner_rise = tplh - ladder_times(r_up)[0]
    inner_fall = tphl - ladder_times(r_down)[0]
    if inner_rise < 0 or inner_fall < 0:
        raise FitError(f"the output stage alone is slower than the driver ({inner_rise:.4g} s, {inner_fall:.4g} s)")
    return inner_rise, inner_fall, r_up, r_down


def fit(code0, code7, driver):
    t_core_rise, a_fall, k_fall = fit_core(code0, code7)
    t_driver_rise, t_driver_fall, r_up, r_down = fit_driver(driver)
    return Parameters(t_core_rise, a_fall, k_fall, t_driver_rise, t_driver_fall, r_up, r_down)


# AGREEMENT WITH THE TRANSISTORS

def agreement(model, transistors, codes=CHECK_CODES):
    """Largest delay error in per cent over codes and edges, and largest difference of D in ps.
    Each side maps a code to its tplh_ns, tphl_ns and d_ps."""
    delay_error = d_error = -math.inf
    for code in codes:
        try:
            ours, theirs = model[code], transistors[code]
        except KeyError as error:
            raise FitError(f"no figures at code {code}") from error
        for edge in ("tplh_ns", "tphl_ns"):
            reference = _positive(f"transistors' {edge} at code {code}", theirs.get(edge))
            value = _positive(f"model's {edge} at code {code}", ours.get(edge))
            delay_error = max(delay_error, 100 * abs(value - reference) / reference)
        d_model, d_transistors = ours.get("d_ps"), theirs.get("d_ps")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (d_model, d_transistors)):
            raise FitError(f"distortion at code {code} is missing or not finite")
        d_error = max(d_error, abs(d_model - d_transistors))
    if all(model[code] == transistors[code] for code in codes):
        raise FitError("the model's runs gave exactly the transistors' figures, so they did not simulate the model")
    return delay_error, d_error
