import numpy as np
import pytest

from gatedriver import figures
from gatedriver.waveform import MeasureError

VDD = 1.8
VDDH = 5.0


def ramp_wave(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def trace(time, **signals):
    data = {"time": time, "v(vddl)": np.full_like(time, VDD), "v(vddh)": np.full_like(time, VDDH)}
    data.update({f"v({name})": value for name, value in signals.items()})
    return data


# DELAY AND EDGES

def delay_trace():
    time = np.linspace(0, 60e-9, 60001)
    vin = ramp_wave(time, [(0, VDD), (2e-9, VDD), (2.1e-9, 0), (10e-9, 0), (10.1e-9, VDD), (35e-9, VDD), (35.1e-9, 0)])
    cap = ramp_wave(time, [(0, VDDH), (4e-9, VDDH), (5e-9, 0), (11e-9, 0), (13e-9, VDDH), (36e-9, VDDH), (37e-9, 0)])
    return trace(time, **{"in": vin, "cap": cap})


def test_delay_figures_known_edges():
    result = figures.delay_figures(delay_trace())
    assert result["tplh_ns"] == pytest.approx(12.0 - 10.05, abs=2e-3)
    assert result["tphl_ns"] == pytest.approx(36.5 - 35.05, abs=2e-3)
    assert result["rise_ns"] == pytest.approx(1.6, abs=2e-3)
    assert result["fall_ns"] == pytest.approx(0.8, abs=2e-3)


def test_core_delay_reads_the_latch_node():
    data = delay_trace()
    data["v(q)"] = data.pop("v(cap)")
    result = figures.core_delay_figures(data)
    assert result["tplh_ns"] == pytest.approx(12.0 - 10.05, abs=2e-3)
    assert result["tphl_ns"] == pytest.approx(36.5 - 35.05, abs=2e-3)


def test_delay_figures_missing_output_edge_fails():
    data = delay_trace()
    data["v(cap)"] = np.full_like(data["time"], VDDH)
    with pytest.raises(MeasureError):
        figures.delay_figures(data)


def test_missing_column_fails():
    data = delay_trace()
    del data["v(cap)"]
    with pytest.raises(MeasureError):
        figures.delay_figures(data)


# DISTORTION

@pytest.mark.parametrize("stretch", [0.3e-9, -0.12e-9])
def test_distortion_sign_and_size(stretch):
    time = np.linspace(0, 60e-9, 60001)
    vin = ramp_wave(time, [(0, VDD), (20e-9, VDD), (20.1e-9, 0), (40.1e-9, 0), (40.2e-9, VDD)])
    cap = ramp_wave(time, [(0, VDDH), (22e-9, VDDH), (23e-9, 0), (42.1e-9 + stretch, 0), (43.1e-9 + stretch, VDDH)])
    assert figures.distortion_ps(trace(time, **{"in": vin, "cap": cap})) == pytest.approx(stretch * 1e12, abs=2)


# NARROW PULSE

def test_short_pulse_levels():
    time = np.linspace(0, 40e-9, 40001)
    vin = ramp_wave(time, [(0, VDD), (15e-9, VDD), (15.1e-9, 0), (25.1e-9, 0), (25.2e-9, VDD)])
    cap = ramp_wave(time, [(0, VDDH), (17e-9, VDDH), (19e-9, 0.2), (27e-9, 0.2), (40e-9, 4.0)])
    result = figures.short_pulse_figures(trace(time, **{"in": vin, "cap": cap}))
    assert result["gate_low_v"] == pytest.approx(0.2, abs=1e-3)
    expected = np.interp(25.15e-9 + 10e-9, [27e-9, 40e-9], [0.2, 4.0]) / VDDH * 100
    assert result["gate_high_pct"] == pytest.approx(expected, abs=0.1)


# SUPPLY STEPS

def step_trace(high_error, low_error, flip_at=None):
    time = np.linspace(0, 180e-9, 18001)
    vddh = ramp_wave(time, [(0, VDDH), (20e-9, VDDH), (22e-9, VDDH + 0.5), (40e-9, VDDH + 0.5), (42e-9, VDDH)])
    vssh = np.zeros_like(time)
    caph = vddh - ramp_wave(time, [(0, 0), (21e-9, 0), (22e-9, high_error), (25e-9, 0)])
    capl = vssh + ramp_wave(time, [(0, 0), (101e-9, 0), (102e-9, low_error), (105e-9, 0)])
    data = trace(time, caph=caph, capl=capl, gateh=caph, gatel=capl)
    data["v(vddh)"], data["v(vssh)"] = vddh, vssh
    data["v(xhigh.q)"], data["v(xhigh.qb)"] = vddh, vssh
    flipped = time > flip_at if flip_at else np.zeros(time.shape, dtype=bool)
    data["v(xlow.q)"] = np.where(flipped, vddh, vssh)
    data["v(xlow.qb)"] = np.where(flipped, vssh, vddh)
    return data


@pytest.mark.parametrize("high_error,low_error", [(0.3, 0.1), (0.1, 0.3)])
def test_supply_step_worst_in_both_orders(high_error, low_error):
    result = figures.supply_step_figures(step_trace(high_error, low_error))
    assert result["gate_error_v"] == pytest.approx(0.3, abs=2e-3)
    assert result["flips"] == 0


def test_supply_step_counts_a_flip():
    assert figures.supply_step_figures(step_trace(0.1, 0.1, flip_at=120e-9))["flips"] == 1


def test_supply_step_counts_a_collapse_without_a_sign_change():
    data = step_trace(0.1, 0.1)
    time = data["time"]
    sag = ramp_wave(time, [(0, 0), (141e-9, 0), (142e-9, 4.0), (150e-9, 4.0), (151e-9, 0)])
    data["v(xhigh.q)"] = data["v(vddh)"] - sag  # both nodes near VSSH, q still above qb
    assert figures.supply_step_figures(data)["flips"] == 1


def test_supply_step_sag_above_half_swing_is_no_loss():
    data = step_trace(0.1, 0.1)
    sag = ramp_wave(data["time"], [(0, 0), (141e-9, 0), (142e-9, 1.5), (150e-9, 1.5), (151e-9, 0)])
    data["v(xhigh.q)"] = data["v(vddh)"] - sag
    assert figures.supply_step_figures(data)["flips"] == 0


# POWER-UP

def powerup_trace(settle_at, late_peak=0.0, late_high_at=2.25e-6):
    time = np.linspace(0, 2.5e-6, 25001)
    vddh = ramp_wave(time, [(0, 0), (10e-9, 0), (1010e-9, VDDH)])
    vddld = ramp_wave(time, [(0, 0), (1200e-9, 0), (2200e-9, VDD)])
    caph = np.where(time > settle_at, vddh, 0.5 * vddh)
    capl = ramp_wave(time, [(0, 0), (300e-9, 0.3), (600e-9, 0)])
    capd = ramp_wave(time, [(0, 0), (1500e-9, 0), (1600e-9, late_peak), (1700e-9, 0)])
    capdh = np.where(time > late_high_at, vddh, 0.0)
    return {"time": time, "v(vddh)": vddh, "v(vddld)": vddld, "v(caph)": caph, "v(gateh)": caph, "v(capl)": capl,
            "v(gatel)": capl, "v(capd)": capd, "v(gated)": capd, "v(capdh)": capdh}


def test_powerup_settle_and_peak():
    passing = 10e-9 + 0.9e-6  # VDDH passes 4.5 V
    result = figures.powerup_figures(powerup_trace(passing + 120e-9))
    assert result["settle_ns"] == pytest.approx(120, abs=0.5)
    assert result["gate_peak_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures.powerup_figures(powerup_trace(0))["settle_ns"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("late_peak,expected", [(0.45, 0.45), (0.2, 0.3)])
def test_powerup_peak_takes_the_late_vddl_instance(late_peak, expected):
    result = figures.powerup_figures(powerup_trace(0, late_peak=late_peak))
    assert result["gate_peak_v"] == pytest.approx(expected, abs=1e-3)


def test_powerup_settle_holds_to_the_final_vddh():
    # The gate follows 95 % of the ramp, so it is above 90 % of the momentary VDDH from the
    # start but reaches 90 % of the final VDDH only when the ramp has passed 4.737 V.
    data = powerup_trace(0)
    data["v(caph)"] = data["v(gateh)"] = 0.95 * data["v(vddh)"]
    expected = 10e-9 + 1e-6 * (0.9 / 0.95) - (10e-9 + 0.9e-6)
    assert figures.powerup_figures(data)["settle_ns"] == pytest.approx(expected * 1e9, abs=0.5)


def test_powerup_gate_that_never_settles_reads_the_rest_of_the_trace():
    data = powerup_trace(0)
    data["v(caph)"] = data["v(gateh)"] = np.zeros_like(data["time"])
    passing = 10e-9 + 0.9e-6
    assert figures.powerup_figures(data)["settle_ns"] == pytest.approx((2.5e-6 - passing) * 1e9, abs=0.5)


@pytest.mark.parametrize("high_at,expected", [(2.25e-6, 50), (1.9e-6, 0), (3e-6, 300)])
def test_powerup_late_high_counts_from_the_return_of_vddl(high_at, expected):
    # A gate that is already high when VDDL arrives reads 0, one that never rises the rest of the trace.
    # VDDL counts as back within 1 mV of its level, 0.6 ns before the end of its ramp.
    assert figures.powerup_figures(powerup_trace(0, late_high_at=high_at))["late_high_ns"] == pytest.approx(expected, abs=1)


def test_powerup_without_the_late_vddl_instance_fails():
    data = powerup_trace(0)
    del data["v(gated)"]
    with pytest.raises(MeasureError):
        figures.powerup_figures(data)


# POWER

def test_power_average_with_a_burst():
    time = np.linspace(0, 2.05e-6, 20501)
    data = trace(time)
    data["v(vssh)"] = np.zeros_like(time)
    data["i(vl)"] = np.full_like(time, -1e-3)
    data["i(vh)"] = -0.1e-3 - ramp_wave(time, [(0, 0), (1.5e-6, 0), (1.5e-6 + 1e-12, 10e-3), (1.51e-6, 10e-3), (1.51e-6 + 1e-12, 0)])
    data["i(vsh)"] = np.full_like(time, 5e-3)
    assert figures.power_figures(data)["total_mw"] == pytest.approx(1.8 + 0.5 + 0.5, rel=2e-3)


# IDLE CURRENT

def idle_trace(high_ua, low_ua, ringing_ua=400.0):
    # The integrator's ringing alternates sign from one time point to the next.
    time = np.linspace(0, 600e-9, 6001)
    vin = ramp_wave(time, [(0, 0), (2e-9, 0), (2.1e-9, VDD), (300e-9, VDD), (300.1e-9, 0)])
    drawn = np.where(time < 400e-9, high_ua, low_ua) * 1e-6
    ringing = ringing_ua * 1e-6 * (-1.0) ** np.arange(time.size)
    data = trace(time, **{"in": vin})
    data["i(vh)"], data["i(vl)"] = -(drawn + ringing), np.full_like(time, -11e-6)
    return data


@pytest.mark.parametrize("high,low", [(0.5, 12.0), (12.0, 0.5)])
def test_idle_takes_the_larger_state(high, low):
    result = figures.idle_figures(idle_trace(high, low))
    assert result["vddh_high_ua"] == pytest.approx(high, abs=0.05)
    assert result["vddh_low_ua"] == pytest.approx(low, abs=0.05)
    assert result["vddh_ua"] == pytest.approx(12.0, abs=0.05)
    assert result["vddl_high_ua"] == pytest.approx(11.0, abs=0.01)


def test_idle_with_the_input_in_the_wrong_state_fails():
    data = idle_trace(0.5, 0.5)
    data["v(in)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        figures.idle_figures(data)


def test_idle_without_vddh_current_fails():
    data = idle_trace(0.5, 0.5)
    del data["i(vh)"]
    with pytest.raises(MeasureError):
        figures.idle_figures(data)


# WHOLE-CIRCUIT FUNCTION

def function_trace(miss_second_pulse, high=VDDH, low=0.1):
    time = np.linspace(0, 200e-9, 20001)
    vin = ramp_wave(time, [(0, 0), (10e-9, 0), (10.1e-9, VDD), (60e-9, VDD), (60.1e-9, 0), (90e-9, 0),
                           (90.1e-9, VDD), (140e-9, VDD), (140.1e-9, 0), (150e-9, 0), (150.1e-9, VDD)])
    second_low = 2.0 if miss_second_pulse else low
    cap = ramp_wave(time, [(0, 0), (12e-9, 0), (13e-9, high), (62e-9, high), (63e-9, 0), (92e-9, 0), (93e-9, high),
                           (142e-9, high), (143e-9, second_low), (152e-9, second_low), (153e-9, high)])
    return trace(time, **{"in": vin, "cap": cap})


def test_function_counts_missed_edges():
    assert figures.function_figures(function_trace(False))["errors"] == 0
    missed = figures.missed_edges(function_trace(True))
    assert [edge for _, edge in missed] == ["fall"]
    assert missed[0][0] == pytest.approx(140.05e-9, abs=1e-11)


@pytest.mark.parametrize("high,low,expected", [(4.8, 0.1, 0.3), (4.6, 0.3, 0.1)])
def test_function_margin_is_the_smallest_of_both_edges(high, low, expected):
    data = function_trace(False, high=high, low=low)
    assert figures.function_figures(data)["margin_v"] == pytest.approx(expected, abs=2e-3)


def test_function_margin_of_a_missed_edge_is_negative():
    result = figures.function_figures(function_trace(True))
    assert result["errors"] == 1
    assert result["margin_v"] == pytest.approx(0.5 - 2.0, abs=2e-3)


def test_function_without_input_edges_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        figures.function_figures(trace(time, **{"in": np.zeros_like(time), "cap": np.zeros_like(time)}))


def bond_wire_trace(vddh_peak, vssh_dip):
    data = function_trace(False)
    time = data["time"]
    data["v(vddh)"] = ramp_wave(time, [(0, VDDH), (13e-9, VDDH), (14e-9, vddh_peak), (16e-9, VDDH), (200e-9, VDDH)])
    data["v(vssh)"] = ramp_wave(time, [(0, 0), (63e-9, 0), (64e-9, 0.7), (65e-9, vssh_dip), (67e-9, 0), (200e-9, 0)])
    return data


@pytest.mark.parametrize("vddh_peak,vssh_dip,expected", [(5.6, -0.2, 5.6), (5.2, -0.6, 5.6), (5.3, -0.1, 5.3)])
def test_bond_wire_span_takes_the_larger_of_both_rails(vddh_peak, vssh_dip, expected):
    result = figures.bond_wire_figures(bond_wire_trace(vddh_peak, vssh_dip))
    assert result["span_max_v"] == pytest.approx(expected, abs=2e-3)
    assert result["span_min_v"] == pytest.approx(VDDH - 0.7, abs=2e-3)
    assert (result["vssh_max_v"], result["vssh_min_v"]) == pytest.approx((0.7, vssh_dip), abs=2e-3)
    assert result["errors"] == 0


def test_bond_wire_without_vssh_fails():
    data = bond_wire_trace(5.6, -0.2)
    del data["v(vssh)"]
    with pytest.raises(MeasureError):
        figures.bond_wire_figures(data)


# GLITCHES

def glitch_trace(responses, probe_gap=10e-9):
    # responses: (polarity, width, gate level 10 ns after the pulse, whether the gate passed it)
    time = np.linspace(0, 40e-9 * len(responses) + 20e-9, 40001 * len(responses))
    first = 0.0 if responses[0][0] == "high" else VDD
    src, cap = [(0, first)], [(0, VDDH - VDDH * first / VDD)]
    start = 10e-9
    for polarity, width, after, passed in responses:
        idle, far = (0.0, VDD) if polarity == "high" else (VDD, 0.0)
        rail = VDDH if polarity == "high" else 0.0
        idle_gate = VDDH - rail
        src += [(start - 1e-9, idle), (start, idle), (start + 0.01e-9, far), (start + width, far), (start + width + 0.01e-9, idle)]
        gate_peak = rail if passed else 0.5 * VDDH
        cap += [(start, idle_gate), (start + 0.5e-9, gate_peak), (start + width + 1e-9, after), (start + 38e-9, after),
                (start + 39e-9, idle_gate)]
        start += 40e-9
    vin = ramp_wave(time, src)
    return trace(time, **{"src": vin, "in": vin, "cap": ramp_wave(time, cap)})


def test_glitch_counts_a_stuck_gate_and_the_widest_dropped_pulse():
    result = figures.glitch_figures(glitch_trace([("high", 0.1e-9, 0.0, False), ("high", 0.3e-9, VDDH, True),
                                                  ("high", 1e-9, 0.0, True), ("low", 0.5e-9, VDDH, False)]))
    assert result["pulses"] == 4
    assert result["stuck"] == 1
    assert result["widest_dropped_high_ns"] == pytest.approx(0.1, abs=2e-3)
    assert result["widest_dropped_low_ns"] == pytest.approx(0.5, abs=2e-3)
    assert result["runt_high_v"] == pytest.approx(0.5 * VDDH, abs=0.01)
    assert result["runt_low_v"] == pytest.approx(0.5 * VDDH, abs=0.01)


@pytest.mark.parametrize("widths", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_glitch_widest_dropped_in_both_orders(widths):
    result = figures.glitch_figures(glitch_trace([("low", width, VDDH, False) for width in widths]))
    assert result["stuck"] == 0
    assert result["widest_dropped_low_ns"] == pytest.approx(0.6, abs=2e-3)
    assert result["widest_dropped_high_ns"] == 0


def test_glitch_gate_low_with_the_input_back_high_is_stuck():
    assert figures.glitch_figures(glitch_trace([("low", 1e-9, 0.2, True)]))["stuck"] == 1


def test_glitch_without_pulses_fails():
    time = np.linspace(0, 100e-9, 1001)
    step = ramp_wave(time, [(0, 0), (50e-9, 0), (50.1e-9, VDD)])
    with pytest.raises(MeasureError):
        figures.glitch_figures(trace(time, **{"src": step, "in": step, "cap": np.zeros_like(time)}))


def test_glitch_trace_that_ends_before_the_probe_fails():
    data = glitch_trace([("high", 0.5e-9, 0.0, True)])
    cut = data["time"] < 15e-9
    with pytest.raises(MeasureError):
        figures.glitch_figures({name: value[cut] for name, value in data.items()})


# BROWN-OUT

def brownout_trace(low_at=600e-9, high_at=4.3e-6, fight=150e-6):
    time = np.linspace(0, 4.7e-6, 47001)
    vddl = ramp_wave(time, [(0, VDD), (300e-9, VDD), (400e-9, 0), (3400e-9, 0), (4400e-9, VDD)])
    cap = np.where((time > low_at) & (time < high_at), 0.0, VDDH)
    current = -ramp_wave(time, [(0, 0), (3800e-9, 0), (3900e-9, fight), (4000e-9, fight), (4001e-9, 0)])
    data = trace(time, cap=cap)
    data["v(vddl)"], data["i(vh)"] = vddl, current
    data["v(xdut.q)"] = np.where(time > 4.05e-6, VDDH, 0.0)
    return data


def test_brownout_known_times():
    result = figures.brownout_figures(brownout_trace())
    assert result["fall_ns"] == pytest.approx(300, abs=0.5)
    assert result["return_ns"] == 0
    assert result["high_at_vddl_v"] == pytest.approx(VDD * 0.9, abs=2e-3)
    assert result["hold_fight_ua"] == pytest.approx(150, abs=1)


def test_brownout_late_return_and_a_gate_that_never_falls():
    result = figures.brownout_figures(brownout_trace(low_at=3500e-9, high_at=4.5e-6))
    assert result["fall_ns"] == pytest.approx(3100, abs=0.5)
    assert result["return_ns"] == pytest.approx(100, abs=0.5)


def test_brownout_gate_held_through_the_outage_reads_the_whole_outage():
    data = brownout_trace(low_at=5e-6)
    data["v(xdut.q)"] = np.full_like(data["time"], VDDH)
    result = figures.brownout_figures(data)
    assert result["fall_ns"] == pytest.approx(3100, abs=0.5)
    assert result["hold_fight_ua"] == 0


def test_brownout_without_vddh_current_fails():
    data = brownout_trace()
    del data["i(vh)"]
    with pytest.raises(MeasureError):
        figures.brownout_figures(data)


def test_brownout_without_a_collapse_fails():
    data = brownout_trace()
    data["v(vddl)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError):
        figures.brownout_figures(data)


# UNDERVOLTAGE LOCKOUT

def lockout_trace(assert_v=3.3, release_v=3.7, locked_peak=0.0, dips=((100e-9, False), (300e-9, True))):
    time = np.linspace(0, 46e-6, 92001)
    vddh = ramp_wave(time, [(0, 0), (10e-9, 0), (1010e-9, 5.5), (3e-6, 5.5), (23e-6, 2.0), (24e-6, 2.0), (44e-6, 5.5), (46e-6, 5.5)])
    down = (time > 3e-6) & (time < 23e-6)
    locked = (vddh < release_v) & ~down | (vddh < assert_v) & down
    gate = np.where(locked, locked_peak, vddh)
    toggled = np.where(locked, 0.0, vddh * (np.floor(time / 0.5e-6) % 2))
    supply = np.full_like(time, 5.5)
    ok = supply.copy()
    start = 2e-6
    for width, asserts in dips:
        inside = (time >= start) & (time <= start + width)
        supply[inside] = 2.5
        ok[inside] = 0.0 if asserts else 2.5
        start += 3.5e-6
    return {"time": time, "v(vddh)": vddh, "v(caph)": gate, "v(capt)": toggled, "v(vddhd)": supply, "v(okd)": ok,
            "i(vhq)": np.full_like(time, -0.7e-6)}


def test_uvlo_figures_read_the_thresholds_and_the_filter():
    result = figures.uvlo_figures(lockout_trace())
    assert result["assert_v"] == pytest.approx(3.3, abs=0.01)
    assert result["release_v"] == pytest.approx(3.7, abs=0.01)
    assert result["hysteresis_v"] == pytest.approx(0.4, abs=0.02)
    assert result["gate_locked_v"] == pytest.approx(0.0)
    assert result["current_ua"] == pytest.approx(0.7)
    assert result["filter_ns"] == pytest.approx(100, abs=1)
    assert result["missed_dips"] == 0


def test_uvlo_figures_see_a_gate_that_rises_while_locked():
    assert figures.uvlo_figures(lockout_trace(locked_peak=1.4))["gate_locked_v"] == pytest.approx(1.4)


def test_uvlo_filter_counts_a_wider_dip_that_does_not_assert():
    result = figures.uvlo_figures(lockout_trace(dips=((100e-9, True), (300e-9, False))))
    assert result["filter_ns"] == 0
    assert result["missed_dips"] == 1


def test_uvlo_filter_without_an_asserting_dip_fails():
    with pytest.raises(MeasureError, match="no dip"):
        figures.uvlo_figures(lockout_trace(dips=((100e-9, False),)))


def test_uvlo_without_an_assert_fails():
    data = lockout_trace()
    data["v(caph)"] = data["v(vddh)"].copy()
    with pytest.raises(MeasureError):
        figures.uvlo_figures(data)


def alone_trace(assert_v=3.4, release_v=3.8):
    time = np.linspace(0, 43e-6, 86001)
    vddh = ramp_wave(time, [(0, 5.5), (1e-6, 5.5), (21e-6, 2.0), (22e-6, 2.0), (42e-6, 5.5), (43e-6, 5.5)])
    down = time < 21e-6
    ok = np.where((vddh < assert_v) & down | (vddh < release_v) & ~down, 0.0, vddh)
    return {"time": time, "v(vddh)": vddh, "v(ok)": ok}


def test_uvlo_alone_reads_ok():
    result = figures.uvlo_alone_figures(alone_trace())
    assert result["assert_v"] == pytest.approx(3.4, abs=0.01)
    assert result["release_v"] == pytest.approx(3.8, abs=0.01)
    assert result["hysteresis_v"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("garble", ["stuck_high", "stuck_low", "late", "no_return"])
def test_uvlo_alone_garbled_fails(garble):
    data = alone_trace()
    time, vddh = data["time"], data["v(vddh)"]
    if garble == "stuck_high":
        data["v(ok)"] = vddh.copy()
    elif garble == "stuck_low":
        data["v(ok)"] = np.zeros_like(time)
    elif garble == "late":
        data["v(ok)"] = np.where((time > 21.5e-6) & (vddh < 3.8), 0.0, vddh)
    else:
        data["v(ok)"] = np.where(time > 15e-6, 0.0, vddh)
    with pytest.raises(MeasureError):
        figures.uvlo_alone_figures(data)


def bounce_trace(chops=0):
    time = np.linspace(0, 12e-6, 24001)
    steady = np.full_like(time, 4.5)
    ramp_supply = ramp_wave(time, [(0, 2.5), (1e-6, 2.5), (11e-6, 4.5), (12e-6, 4.5)])
    ramp = np.where(ramp_supply > 3.5, ramp_supply, 0.0)
    for index in range(chops):
        ramp[(time > 7e-6 + index * 0.2e-6) & (time < 7.1e-6 + index * 0.2e-6)] = 0.0
    pattern_in = np.where((time > 2e-6) & (time < 2.1e-6), 0.0, VDD)
    pattern_cap = np.where((time > 2.002e-6) & (time < 2.102e-6), 0.0, 4.5)
    return {"time": time, "v(caps)": steady, "v(capr)": ramp, "v(xramp.vddh)": ramp_supply,
            "v(xramp.vssh)": np.zeros_like(time), "v(capp)": pattern_cap, "v(xpattern.in)": pattern_in,
            "v(xpattern.vddl)": np.full_like(time, VDD), "v(xpattern.vddh)": np.full_like(time, 4.5)}


def test_uvlo_bounce_counts_one_rising_edge():
    result = figures.uvlo_bounce_figures(bounce_trace())
    assert (result["steady_edges"], result["ramp_edges"], result["ramp_rising"], result["pattern_errors"]) == (0, 1, 1, 0)


def test_uvlo_bounce_counts_a_chopped_gate():
    result = figures.uvlo_bounce_figures(bounce_trace(chops=2))
    assert result["ramp_edges"] == 5
    assert result["ramp_rising"] == 3
