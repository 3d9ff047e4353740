import os
import sys

import numpy as np

from gatedriver import waveform
from gatedriver.waveform import MeasureError

LOW_RAIL_V = 0.5
HIGH_RAIL_SHARE = 0.9
SETTLE_NS = 5e-9  # skips the edge that sets the latch


def signal(trace, name):
    if name not in trace:
        raise MeasureError(f"the trace has no {name}")
    return trace[name]


def supply_levels(trace):
    return float(np.median(signal(trace, "v(vddl)"))), float(np.median(signal(trace, "v(vddh)")))


# DELAY AND EDGES

def _delays(t, vin, vout, in_level, out_level):
    rise_in = waveform.crossing(t, vin, in_level, "rise", after=SETTLE_NS)
    return {
        "tplh_ns": waveform.delay(t, vin, vout, in_level, out_level, "rise", "rise", after=SETTLE_NS) * 1e9,
        "tphl_ns": waveform.delay(t, vin, vout, in_level, out_level, "fall", "fall", after=rise_in) * 1e9,
    }


def _edges(t, vin, vout, in_level, vddh):
    rise_in = waveform.crossing(t, vin, in_level, "rise", after=SETTLE_NS)
    fall_in = waveform.crossing(t, vin, in_level, "fall", after=rise_in)
    return {
        **_delays(t, vin, vout, in_level, vddh / 2),
        "rise_ns": waveform.transition(t, vout, 0.1 * vddh, 0.9 * vddh, "rise", after=rise_in) * 1e9,
        "fall_ns": waveform.transition(t, vout, 0.1 * vddh, 0.9 * vddh, "fall", after=fall_in) * 1e9,
    }


def propagation_delays(trace, node):
    vdd, vddh = supply_levels(trace)
    return _delays(signal(trace, "time"), signal(trace, "v(in)"), signal(trace, f"v({node})"), vdd / 2, vddh / 2)


def delay_figures(trace):
    vdd, vddh = supply_levels(trace)
    return _edges(signal(trace, "time"), signal(trace, "v(in)"), signal(trace, "v(cap)"), vdd / 2, vddh)


def core_delay_figures(trace):
    return propagation_delays(trace, "q")


def driver_delay_figures(trace):
    # The driver's input is a latch node, so both ends switch at half of VDDH.
    vddh = float(np.median(signal(trace, "v(vddh)")))
    return _edges(signal(trace, "time"), signal(trace, "v(q)"), signal(trace, "v(cap)"), vddh / 2, vddh)


def distortion_ps(trace, after=SETTLE_NS):
    t = signal(trace, "time")
    vdd, vddh = supply_levels(trace)
    return waveform.distortion(t, signal(trace, "v(in)"), signal(trace, "v(cap)"), vdd / 2, vddh / 2, after=after) * 1e12


# NARROW PULSE

def short_pulse_figures(trace, recovery=10e-9):
    t, vin, vout = signal(trace, "time"), signal(trace, "v(in)"), signal(trace, "v(cap)")
    vdd, _ = supply_levels(trace)
    fall_in = waveform.crossing(t, vin, vdd / 2, "fall", after=10e-9)
    rise_in = waveform.crossing(t, vin, vdd / 2, "rise", after=fall_in)
    probe = rise_in + recovery
    if probe > t[-1]:
        raise MeasureError("trace ends before the recovery point")
    high = np.interp(probe, t, vout) / np.interp(probe, t, signal(trace, "v(vddh)"))
    return {
        "gate_low_v": waveform.extreme(t, vout, "min", start=fall_in, stop=probe),
        "gate_high_pct": 100 * high,
    }


# SUPPLY STEPS

def latch_losses(trace, name, start):
    # A collapse (both nodes low together) is a lost state even when q - qb keeps its sign.
    t = signal(trace, "time")
    q, qb = signal(trace, f"v(x{name}.q)"), signal(trace, f"v(x{name}.qb)")
    half_swing = 0.5 * (signal(trace, "v(vddh)") - signal(trace, "v(vssh)"))
    flips = waveform.sign_changes(t, q, qb, start=start)
    collapses = waveform.runs_below(t, np.abs(q - qb), half_swing, start=start)
    return max(flips, collapses)


def supply_step_figures(trace, start=15e-9):
    t = signal(trace, "time")
    window = t >= start
    errors = {}
    for node in ("cap", "gate"):
        errors[f"{node} high"] = np.max(np.abs(signal(trace, f"v({node}h)") - signal(trace, "v(vddh)"))[window])
        errors[f"{node} low"] = np.max(np.abs(signal(trace, f"v({node}l)") - signal(trace, "v(vssh)"))[window])
    _, worst = waveform.worst(errors, "max")
    flips = sum(latch_losses(trace, name, start) for name in ("high", "low"))
    return {"gate_error_v": worst, "flips": flips}


# POWER-UP

LOW_INSTANCES = ("l", "d")  # input low with VDDL present, and VDDL late


def powerup_figures(trace, ramp_end=4.5):
    t, vddh = signal(trace, "time"), signal(trace, "v(vddh)")
    peak = max(waveform.extreme(t, signal(trace, f"v({node}{name})"), "max")
               for name in LOW_INSTANCES for node in ("cap", "gate"))
    reached = np.nonzero(vddh >= ramp_end - 1e-3)[0]
    if reached.size == 0:
        raise MeasureError("VDDH never reaches 4.5 V")
    start = t[reached[0]]

    # The gate tracks the ramp itself, so it is held against the final VDDH.
    level = HIGH_RAIL_SHARE * float(vddh[-1])
    vddl_late = signal(trace, "v(vddld)")
    returned = t[np.nonzero(vddl_late >= vddl_late[-1] - 1e-3)[0][0]]
    return {"gate_peak_v": peak, "settle_ns": held_above(t, signal(trace, "v(caph)"), level, start, "high") * 1e9,
            "late_high_ns": held_above(t, signal(trace, "v(capdh)"), level, returned, "late high") * 1e9}


def held_above(t, gate, level, start, name):
    """Time from start until the gate stays above level to the end of the trace."""
    if gate[-1] <= level:
        # A gate that never settles is reported with the rest of the trace, a bound that fails.
        print(f"note: the {name} instance's gate ends at {gate[-1]:.4g} V, below {level:.4g} V")
        return t[-1] - start
    return waveform.settle_time(t, gate, level, start)


# BROWN-OUT

def brownout_figures(trace):
    # VDDL leaves its level, stays at 0 V and comes back. The gate must fall within the
    # outage and follow the high input again once VDDL is back.
    t, vddl, gate = signal(trace, "time"), signal(trace, "v(vddl)"), signal(trace, "v(cap)")
    level = float(vddl[0])
    low = np.flatnonzero(vddl < 1e-3)
    if low.size == 0 or vddl[-1] < level - 1e-3:
        raise MeasureError("VDDL never collapses, or never returns to its level")
    collapse = t[np.flatnonzero((vddl < level - 1e-3) & (t < t[low[0]]))[0]]
    outage_end = t[low[-1]]
    returned = t[np.flatnonzero((vddl >= level - 1e-3) & (t > outage_end))[0]]

    outage = (t >= collapse) & (t <= outage_end)
    if gate[outage][-1] >= LOW_RAIL_V:
        print(f"note: the gate is still at {gate[outage][-1]:.4g} V when VDDL starts to return")
        fall = outage_end - collapse
    else:
        fall = waveform.settle_time(t[outage], -gate[outage], -LOW_RAIL_V, collapse)

    vddh = float(np.median(signal(trace, "v(vddh)")))
    rise = held_above(t, gate, HIGH_RAIL_SHARE * vddh, returned, "brown-out")
    after = t >= outage_end
    high = t[after][np.flatnonzero(gate[after] > HIGH_RAIL_SHARE * vddh)[0]]

    # While VDDL returns, set fights the monitor's hold until q starts to rise, before the driver
    # draws any crossover current. The current is averaged over 10 ns, which also removes the
    # integrator's ringing on the source. A latch that never let go of VDDH has no such fight.
    q = signal(trace, "v(xdut.q)")
    fight = 0.0
    if np.interp(outage_end, t, q) < 0.1 * vddh:
        flip = waveform.crossing(t, q, 0.1 * vddh, "rise", after=outage_end)
        grid = np.arange(outage_end, flip, 0.1e-9)
        drawn = np.convolve(-np.interp(grid, t, signal(trace, "i(vh)")), np.ones(100) / 100, mode="valid")
        if drawn.size == 0:
            raise MeasureError("q rises within 10 ns of VDDL's return")
        fight = float(drawn.max())
    return {"fall_ns": fall * 1e9, "return_ns": rise * 1e9, "high_at_vddl_v": float(np.interp(high, t, vddl)),
            "hold_fight_ua": fight * 1e6}


# POWER

def power_figures(trace, start=1.05e-6, stop=2.05e-6):
    t = signal(trace, "time")
    if t[0] > start or t[-1] < stop - 1e-12:
        raise MeasureError("trace does not cover the second period")
    delivered = -(signal(trace, "i(vl)") * signal(trace, "v(vddl)") + signal(trace, "i(vh)") * signal(trace, "v(vddh)")
                  + signal(trace, "i(vsh)") * signal(trace, "v(vssh)"))
    grid = np.linspace(start, stop, 20001)
    energy = np.trapezoid(np.interp(grid, t, delivered), grid)
    return {"total_mw": energy / (stop - start) * 1e3}


# IDLE CURRENT

IDLE_WINDOWS_S = {"high": (200e-9, 300e-9), "low": (500e-9, 600e-9)}


def idle_figures(trace):
    # Averages over 100 ns on the simulator's own time points, where the integrator's ringing
    # on the sources cancels.
    t, vin = signal(trace, "time"), signal(trace, "v(in)")
    vdd, _ = supply_levels(trace)
    figures = {}
    for state, (start, stop) in IDLE_WINDOWS_S.items():
        if t[0] > start or t[-1] < stop - 1e-12:
            raise MeasureError(f"the trace does not cover the {state} window")
        least_level = waveform.extreme(t, vin, "min" if state == "high" else "max", start=start, stop=stop)
        if (least_level > vdd / 2) != (state == "high"):
            raise MeasureError(f"the input is not {state} from {start * 1e9:g} to {stop * 1e9:g} ns")
        inside = (t >= start) & (t <= stop)
        for supply, source in (("vddh", "i(vh)"), ("vddl", "i(vl)")):
            drawn = -np.trapezoid(signal(trace, source)[inside], t[inside]) / (t[inside][-1] - t[inside][0])
            figures[f"{supply}_{state}_ua"] = drawn * 1e6
    figures["vddh_ua"] = max(figures["vddh_high_ua"], figures["vddh_low_ua"])
    return figures


# WHOLE-CIRCUIT FUNCTION

def input_edges(t, vin, level):
    """Every crossing of level by the input, in time order, with its direction."""
    return sorted([(x, "rise") for x in waveform.crossings(t, vin, level, "rise")]
                  + [(x, "fall") for x in waveform.crossings(t, vin, level, "fall")])


def edge_margins(trace):
    # How far the gate went past its rail level after each input edge, until the next one.
    # A negative margin is a missed edge.
    t, vin, vout = signal(trace, "time"), signal(trace, "v(in)"), signal(trace, "v(cap)")
    vdd, vddh = supply_levels(trace)
    edges = input_edges(t, vin, vdd / 2)
    if not edges:
        raise MeasureError("the input never switches")
    margins = []
    for index, (time, edge) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else t[-1]
        if edge == "rise":
            margin = waveform.extreme(t, vout, "max", start=time, stop=stop) - HIGH_RAIL_SHARE * vddh
        else:
            margin = LOW_RAIL_V - waveform.extreme(t, vout, "min", start=time, stop=stop)
        margins.append((time, edge, margin))
    return margins


def missed_edges(trace):
    return [(time, edge) for time, edge, margin in edge_margins(trace) if margin < 0]


def function_figures(trace):
    margins = edge_margins(trace)
    _, worst = waveform.worst({index: margin for index, (_, _, margin) in enumerate(margins)}, "min")
    return {"errors": sum(margin < 0 for _, _, margin in margins), "margin_v": worst}


def bond_wire_figures(trace):
    # The supplies are read on the die, inside their bond wires.
    t = signal(trace, "time")
    vssh = signal(trace, "v(vssh)")
    span = signal(trace, "v(vddh)") - vssh
    return {
        **function_figures(trace),
        "span_max_v": waveform.extreme(t, span, "max"),
        "span_min_v": waveform.extreme(t, span, "min"),
        "vssh_max_v": waveform.extreme(t, vssh, "max"),
        "vssh_min_v": waveform.extreme(t, vssh, "min"),
    }


# UNDERVOLTAGE LOCKOUT

UVLO_SWEEP_S = 3e-6  # the ramp up is over, the sweep down starts
LOCKOUT_CLEAR_V = 0.1  # below the assert by more than the sweep moves within the filter's time
DIP_LEVEL_V = 2.5


def threshold_crossing(t, gate, vddh, edge, after):
    # The gate tracks VDDH while it follows the input, so it is compared with half of VDDH.
    return waveform.crossing(t, gate - vddh / 2, 0.0, edge, after=after)


def dip_windows(t, supply, level):
    """Start and end of every run below level, in time order."""
    below = supply < level
    changes = np.flatnonzero(np.diff(below.astype(int)))
    if below[0] or below[-1] or changes.size % 2:
        raise MeasureError("the dipped supply starts or ends inside a dip")
    return [(t[changes[index] + 1], t[changes[index + 1] + 1]) for index in range(0, changes.size, 2)]


def filter_time(t, supply, ok, settle=1e-6):
    """The widest dip shorter than the first that pulls ok low, and how many wider dips leave ok high."""
    top = float(supply[0])
    windows = dip_windows(t, supply, (top + DIP_LEVEL_V) / 2)
    if not windows:
        raise MeasureError("the dipped supply holds no dip")
    asserted = [waveform.extreme(t, ok, "min", start=start, stop=end + settle) < DIP_LEVEL_V / 2
                for start, end in windows]
    widths = [end - start for start, end in windows]
    if not any(asserted):
        raise MeasureError(f"no dip up to {widths[-1] * 1e9:.4g} ns asserts the lockout")
    first = asserted.index(True)
    return (widths[first - 1] if first else 0.0), asserted[first:].count(False)


def lockout_thresholds(t, vddh, output, start):
    """VDDH where output falls on the way down and rises on the way up, each against half of VDDH."""
    after = t >= start
    bottom = t[after][int(np.argmin(vddh[after]))]
    asserted = threshold_crossing(t, output, vddh, "fall", after=start)
    released = threshold_crossing(t, output, vddh, "rise", after=bottom)
    if asserted > bottom:
        raise MeasureError("the lockout asserts only after VDDH turns back up")
    return float(np.interp(asserted, t, vddh)), float(np.interp(released, t, vddh))


def uvlo_alone_figures(trace, start=1e-6):
    t, vddh = signal(trace, "time"), signal(trace, "v(vddh)")
    assert_v, release_v = lockout_thresholds(t, vddh, signal(trace, "v(ok)"), start)
    return {"assert_v": assert_v, "release_v": release_v, "hysteresis_v": release_v - assert_v}


def uvlo_figures(trace, start=UVLO_SWEEP_S):
    t, vddh = signal(trace, "time"), signal(trace, "v(vddh)")
    high, toggled = signal(trace, "v(caph)"), signal(trace, "v(capt)")
    assert_v, release_v = lockout_thresholds(t, vddh, high, start)

    # Each instance has its own lockout, and so under mismatch its own assert. The toggled
    # gate's is where it falls for the last time before VDDH turns back up.
    after = t >= start
    bottom = t[after][int(np.argmin(vddh[after]))]
    falls = waveform.crossings(t, toggled - vddh / 2, 0.0, "fall")
    falls = falls[(falls > start) & (falls < bottom)]
    if falls.size == 0:
        raise MeasureError("the toggled gate never falls on the sweep down")
    toggled_assert_v = float(np.interp(falls[-1], t, vddh))

    locked = vddh < min(assert_v, toggled_assert_v) - LOCKOUT_CLEAR_V
    if not np.any(locked):
        raise MeasureError("VDDH never falls clear of the assert")
    quiet = t >= t[-1] - 1e-6
    filter_s, missed_dips = filter_time(t, signal(trace, "v(vddhd)"), signal(trace, "v(okd)"))
    return {
        "assert_v": assert_v,
        "release_v": release_v,
        "hysteresis_v": release_v - assert_v,
        "toggled_assert_v": toggled_assert_v,
        "gate_locked_v": float(max(high[locked].max(), toggled[locked].max())),
        "current_ua": -float(np.trapezoid(signal(trace, "i(vhq)")[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])) * 1e6,
        "filter_ns": filter_s * 1e9,
        "missed_dips": missed_dips,
    }


RELEASE_LEAD_S = 5e-9  # the supply dips while the gate is still on its way up


def gate_edges(t, gate, level, edge="either"):
    return len(waveform.crossings(t, gate, level, edge))


def uvlo_bounce_figures(trace, vddh=4.5):
    t = signal(trace, "time")
    pattern = {"time": t, "v(in)": signal(trace, "v(xpattern.in)"), "v(cap)": signal(trace, "v(capp)"),
               "v(vddl)": signal(trace, "v(xpattern.vddl)"), "v(vddh)": signal(trace, "v(xpattern.vddh)")}
    ramp = signal(trace, "v(capr)")
    span = signal(trace, "v(xramp.vddh)") - signal(trace, "v(xramp.vssh)")
    return {
        "steady_edges": gate_edges(t, signal(trace, "v(caps)"), vddh / 2),
        "ramp_edges": gate_edges(t, ramp, vddh / 2),
        "ramp_rising": gate_edges(t, ramp, vddh / 2, "rise"),
        "ramp_span_min_v": waveform.extreme(t, span, "min", start=waveform.crossing(t, ramp, vddh / 2, "rise") - RELEASE_LEAD_S),
        "pattern_errors": function_figures(pattern)["errors"],
    }


# GLITCHES

GLITCH_MAX_S = 5e-9  # source edges closer than this form one pulse
GLITCH_PROBE_S = 10e-9


def source_pulses(t, src, level):
    """Pairs of source edges closer than GLITCH_MAX_S, as start, end and the pulse's level."""
    edges = input_edges(t, src, level)
    pulses = []
    index = 0
    while index + 1 < len(edges):
        (start, first), (end, _) = edges[index], edges[index + 1]
        if end - start < GLITCH_MAX_S:
            pulses.append((start, end, "high" if first == "rise" else "low"))
            index += 2
        else:
            index += 1
    return pulses


def glitch_figures(trace):
    # Each pulse must end with the gate at the input's level, whether the pulse got through or not.
    t, src, vin, vout = (signal(trace, name) for name in ("time", "v(src)", "v(in)", "v(cap)"))
    vdd, vddh = supply_levels(trace)
    pulses = source_pulses(t, src, vdd / 2)
    if not pulses:
        raise MeasureError("the source holds no pulse")
    stuck = 0
    dropped = {"high": 0.0, "low": 0.0}
    runt = {"high": 0.0, "low": 0.0}  # furthest the gate went on a pulse that it did not pass
    answers = waveform.crossings(t, vin, vdd / 2, "either")
    for start, end, level in pulses:
        probe = max([end, *answers[(answers >= start) & (answers <= end + GLITCH_MAX_S)]]) + GLITCH_PROBE_S
        if probe > t[-1]:
            raise MeasureError(f"the trace ends before the probe of the pulse at {start:.4g} s")
        gate = np.interp(probe, t, vout)
        if np.interp(probe, t, vin) > vdd / 2:
            stuck += gate <= HIGH_RAIL_SHARE * vddh
        else:
            stuck += gate >= LOW_RAIL_V
        if level == "high":
            swing = waveform.extreme(t, vout, "max", start=start, stop=probe)
            passed = swing > HIGH_RAIL_SHARE * vddh
        else:
            swing = vddh - waveform.extreme(t, vout, "min", start=start, stop=probe)
            passed = swing > vddh - LOW_RAIL_V
        if not passed:
            dropped[level] = max(dropped[level], end - start)
            runt[level] = max(runt[level], swing)
    return {"pulses": len(pulses), "stuck": int(stuck),
            "widest_dropped_high_ns": dropped["high"] * 1e9, "widest_dropped_low_ns": dropped["low"] * 1e9,
            "runt_high_v": runt["high"], "runt_low_v": runt["low"]}


# DUTY TRANSFER

def duty_figures(trace, lead, period, count):
    """Input and output duty of each period, each edge taken at half its swing."""
    t, vin, vout = signal(trace, "time"), signal(trace, "v(in)"), signal(trace, "v(cap)")
    vdd, vddh = supply_levels(trace)
    if t[-1] < lead + count * period - 1e-12:
        raise MeasureError(f"the trace ends at {t[-1]:.4g} s, before period {count}")
    duties = []
    for index in range(count):
        start = lead + index * period
        rise_in = waveform.crossing(t, vin, vdd / 2, "rise", after=start - period / 100)
        fall_in = waveform.crossing(t, vin, vdd / 2, "fall", after=rise_in)
        rise_out = waveform.crossing(t, vout, vddh / 2, "rise", after=rise_in)
        fall_out = waveform.crossing(t, vout, vddh / 2, "fall", after=fall_in)
        if rise_out > fall_in or fall_out > start + period:
            raise MeasureError(f"the gate does not follow period {index + 1}")
        duties.append((100 * (fall_in - rise_in) / period, 100 * (fall_out - rise_out) / period))
    return duties


BENCHES = {
    "delay": delay_figures,
    "core_delay": core_delay_figures,
    "driver_delay": driver_delay_figures,
    "driver_alone": driver_delay_figures,
    "short_pulse": short_pulse_figures,
    "supply_step": supply_step_figures,
    "powerup": powerup_figures,
    "power": power_figures,
    "function": function_figures,
    "bias_open": function_figures,
    "bond_wire": bond_wire_figures,
    "glitch": glitch_figures,
    "brownout": brownout_figures,
    "idle": idle_figures,
    "uvlo": uvlo_figures,
    "uvlo_alone": uvlo_alone_figures,
    "uvlo_bounce": uvlo_bounce_figures,
}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m gatedriver.figures {{{','.join(BENCHES)}}}")
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    report(BENCHES[bench](waveform.load(os.path.join(folder, f"{bench}.txt"))))


if __name__ == "__main__":
    main(sys.argv[1:])
