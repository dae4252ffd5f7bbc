"""Known answers for the settling, static and noise model."""

import numpy as np
import pytest

from samux4 import model
from samux4.model import ModelError

# Slice and OTA, and the figures that follow from them
SAMPLING = 3e-12
SUM_NODE = 1e-12
OUTPUT = 2e-12
BOTTOM = 0.5e-12
LOAD = 2.25e-12
TRANSCONDUCTANCE = 0.4e-3
RESISTANCE = 1.0

BETA = 0.75
SELF_CAPACITANCE = 2.75e-12   # 2 pF and 3 pF in series with 1 pF
SHARE = 6 / 11                # (2 - 0.5) / 2.75
G_LOOP = 0.6e-3               # 2 * 0.75 * 0.4 mS
TAU = 5e-12 / 0.6e-3          # (2.75 + 2.25) pF over the loop's transconductance
DROOP = 30e-6


def slice_(resistance=(RESISTANCE, RESISTANCE), sampling=SAMPLING, sum_node=SUM_NODE, bottom=BOTTOM):
    return model.Slice(sampling=sampling, sum_node=sum_node, output=OUTPUT, load=LOAD,
                       mux_resistance=resistance, bottom_plate=bottom)


def ota(transconductance=TRANSCONDUCTANCE, current_max=1.0, pole=np.inf, **curve):
    return model.Ota(ratio=7, transconductance=transconductance, current_max=current_max,
                     input_capacitance=0.0, output_capacitance=0.0, pole=pole, **curve)


def alone(output, time):
    """A side's output error while the load is apart"""
    return output * np.exp(-G_LOOP * time / SELF_CAPACITANCE)


def joined(start, time, resistance=RESISTANCE):
    """A side's (output, load) errors with the load joined

    The linear loop's roots solve C_a C_l R s^2 + (C_a + C_l + g R C_l) s + g = 0.
    """
    output, load = start
    a = SELF_CAPACITANCE * LOAD * resistance
    b = SELF_CAPACITANCE + LOAD + G_LOOP * resistance * LOAD
    fast = (-b - np.sqrt(b * b - 4 * a * G_LOOP)) / (2 * a)
    slow = G_LOOP / (a * fast)
    rate = (output - load) / (resistance * LOAD)
    slow_part = (rate - fast * load) / (slow - fast)
    fast_part = load - slow_part
    v_load = slow_part * np.exp(slow * time) + fast_part * np.exp(fast * time)
    slope = slow * slow_part * np.exp(slow * time) + fast * fast_part * np.exp(fast * time)
    return v_load + resistance * LOAD * slope, v_load


# Feedback network

def test_feedback_network():
    s = slice_()
    assert s.feedback_factor == pytest.approx(BETA)
    assert s.self_capacitance * 1e12 == pytest.approx(SELF_CAPACITANCE * 1e12)

    swapped = slice_(sampling=SUM_NODE, sum_node=SAMPLING)
    assert swapped.feedback_factor == pytest.approx(0.25)
    assert swapped.self_capacitance * 1e12 == pytest.approx(SELF_CAPACITANCE * 1e12)


def test_loop_transconductance():
    assert model.loop_transconductance(slice_(), ota()) == pytest.approx(G_LOOP)


def test_reset_share_with_a_bottom_plate():
    assert slice_().reset_share == pytest.approx(SHARE)
    assert slice_(bottom=0.0).reset_share == pytest.approx(8 / 11)


def test_start_errors():
    assert model.start_errors(slice_(), 1) == pytest.approx([-0.25 * SHARE, -0.5])
    assert model.start_errors(slice_(), 1, target=0.2) == pytest.approx([-0.2 * SHARE, -0.4])
    assert model.start_errors(slice_(bottom=0.0), 1) == pytest.approx([-0.25 * 8 / 11, -0.5])
    for channel in (2, 3, 4):
        assert model.start_errors(slice_(), channel) == pytest.approx([0.0, -0.5])


def test_window_order():
    model.Window(0.0, 1e-9)
    for connect, disconnect in ((2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9)):
        with pytest.raises(ModelError):
            model.Window(connect, disconnect)


def test_ota_current():
    hard = ota(current_max=20e-6)
    assert hard.current(0.01) == pytest.approx(4e-6)
    assert hard.current(0.1) == pytest.approx(20e-6)
    assert hard.current(-0.1) == pytest.approx(-20e-6)

    curve = ota(transfer_input=(-0.2, -0.05, 0.05, 0.2), transfer_current=(-30e-6, -20e-6, 20e-6, 30e-6))
    assert curve.current(0.025) == pytest.approx(10e-6)
    assert curve.current(0.1) == pytest.approx(70e-6 / 3)
    assert curve.current(-0.1) == pytest.approx(-70e-6 / 3)
    assert curve.current(0.5) == pytest.approx(30e-6)


# Settling runs

def test_single_pole_step():
    # the mux's own term lengthens the time constant by R C_l^2 / (C_a + C_l)
    tau = TAU + RESISTANCE * LOAD ** 2 / (SELF_CAPACITANCE + LOAD)
    for time in (TAU, 3 * TAU, 6 * TAU):
        errors, slewing = model.settle(slice_(), ota(), (-0.1, -0.1), model.Window(0.0, time))
        assert slewing == 0
        assert errors[1] == pytest.approx(-0.2 * np.exp(-time / tau), rel=3e-4)
        assert errors[1] == pytest.approx(2 * joined((-0.1, -0.1), time)[1], rel=1e-6)


def test_slew_limited_step():
    current_max = 20e-6
    step = 0.25
    linear_range = current_max / G_LOOP
    slew_time = (step - linear_range) * (SELF_CAPACITANCE + LOAD) / current_max
    time = slew_time + 4 * TAU
    errors, slewing = model.settle(slice_(), ota(current_max=current_max), (-step, -step),
                                   model.Window(0.0, time))
    assert slewing == pytest.approx(slew_time, rel=2e-3)
    assert errors[1] == pytest.approx(-2 * linear_range * np.exp(-4), rel=2e-3)


def test_charge_sharing_through_the_mux():
    # each side shares on its own resistance while the OTA barely moves
    s = slice_(resistance=(300.0, 600.0))
    o = ota(transconductance=1e-12)
    start = model.start_errors(s, 4)
    mean = -0.5 * LOAD / (SELF_CAPACITANCE + LOAD)
    series = SELF_CAPACITANCE * LOAD / (SELF_CAPACITANCE + LOAD)

    errors, _ = model.settle(s, o, start, model.Window(0.0, 20e-9))
    assert errors == pytest.approx([2 * mean, 2 * mean], rel=1e-6)

    time = 0.5e-9
    decay = [np.exp(-time / (r * series)) for r in (300.0, 600.0)]
    errors, _ = model.settle(s, o, start, model.Window(0.0, time))
    assert errors[0] == pytest.approx(sum(mean * (1 - d) for d in decay), rel=1e-6)
    assert errors[1] == pytest.approx(sum(mean + (-0.5 - mean) * d for d in decay), rel=1e-6)


def test_two_pole_closed_loop():
    # With the load apart, C_a dv/dt = i and di/dt = p (-g v - i). At p = 2 g / C_a this
    # gives v = v0 exp(-w t) (cos w t + sin w t) with w = g / C_a.
    unity = G_LOOP / SELF_CAPACITANCE
    s = slice_(resistance=(1e15, 1e15))
    o = ota(pole=2 * unity)
    for turns, shape in ((1.0, 0.5083260), (2.0, 0.06674067), (3.0, -0.04226287)):
        errors, _ = model.settle(s, o, (-0.1, -0.2), model.Window(0.0, turns / unity))
        assert errors[0] == pytest.approx(-0.2 * shape, rel=1e-5)
        assert errors[1] == pytest.approx(-0.4)


def test_load_joins_at_the_connect_edge():
    s = slice_()
    window = model.Window(20e-9, 70e-9)
    output, load = model.start_errors(s, 1)
    errors, _ = model.settle(s, ota(), (output, load), window)
    expected = joined((alone(output, 20e-9), load), 50e-9)
    assert errors == pytest.approx([2 * expected[0], 2 * expected[1]], rel=1e-6)


def test_settling_error():
    s, o = slice_(), ota()
    window = model.Window(0.0, 70e-9)
    error = 2 * joined((0.0, -0.5), 70e-9)[1]
    assert error == pytest.approx(-101.3e-6, rel=1e-3)
    assert model.settling_error(s, o, 4, window) == pytest.approx(-error, rel=1e-6)
    assert model.settling_error(s, o, 4, window, droop=DROOP) == pytest.approx(DROOP - error, rel=1e-6)

    window = model.Window(20e-9, 70e-9)
    output = -0.25 * SHARE
    error = 2 * joined((alone(output, 20e-9), -0.5), 50e-9)[1]
    assert model.settling_error(s, o, 1, window, droop=DROOP) == pytest.approx(DROOP - error, rel=1e-6)


def test_settling_parts_of_a_linear_read():
    s, o = slice_(), ota()
    window = model.Window(20e-9, 70e-9)
    output = -0.25 * SHARE
    parts = model.settling_parts(s, o, 1, window, droop=DROOP)
    assert parts["slewing_time"] == 0
    assert parts["linear"] == pytest.approx(2 * joined((alone(output, 20e-9), output), 50e-9)[1], rel=1e-6)
    assert parts["kickback"] == pytest.approx(2 * joined((0.0, -0.5 - output), 50e-9)[1], rel=1e-6)
    assert parts["slewing"] == pytest.approx(0.0, abs=1e-9)
    assert parts["droop"] == -DROOP
    expected = 2 * joined((alone(output, 20e-9), -0.5), 50e-9)[1] - DROOP
    assert parts["read"] == pytest.approx(expected, rel=1e-6)


def test_settling_parts_add_up():
    s, o = slice_(), ota(current_max=20e-6)
    window = model.Window(20e-9, 90e-9)
    for channel in (1, 4):
        parts = model.settling_parts(s, o, channel, window, droop=DROOP)
        total = parts["slewing"] + parts["linear"] + parts["kickback"] + parts["droop"]
        assert parts["read"] == pytest.approx(total, rel=1e-9)
        assert abs(parts["read"]) == pytest.approx(model.settling_error(s, o, channel, window, droop=DROOP))
        assert parts["slewing_time"] > 5e-9
        assert abs(parts["slewing"]) > 1e-6
    assert parts["linear"] == 0.0


# Smallest ratio

def test_smallest_ratio():
    assert model.smallest_ratio({8: 20e-6, 5: 300e-6, 7: 60e-6, 6: 130e-6}) == 7
    assert model.smallest_ratio({5: 100e-6, 6: 200e-6, 7: 50e-6, 8: 20e-6}) == 7
    assert model.smallest_ratio({8: 20e-6, 7: 50e-6, 6: 200e-6, 5: 100e-6}) == 7
    assert model.smallest_ratio({5: 100e-6, 6: 50e-6, 7: 130e-6}) is None
    assert model.smallest_ratio({5: 125e-6, 6: 50e-6}) == 5
    assert model.smallest_ratio({5: 100e-6, 6: 50e-6}, limit=80e-6) == 6


def test_ratio_for_error():
    errors = {8: 50e-6, 6: 200e-6, 7: 100e-6}
    assert model.ratio_for_error(errors, 100e-6) == pytest.approx(7)
    assert model.ratio_for_error(errors, 100e-6 / np.sqrt(2)) == pytest.approx(7.5)
    assert model.ratio_for_error(errors, 100e-6 * np.sqrt(2)) == pytest.approx(6.5)
    for bad in ({6: 100e-6, 7: 100e-6}, {6: 50e-6, 7: 100e-6, 8: 20e-6}):
        with pytest.raises(ModelError):
            model.ratio_for_error(bad, 80e-6)


def test_ratio_for_error_needs_two_ratios():
    for bad in ({7: 100e-6}, {}):
        with pytest.raises(ModelError):
            model.ratio_for_error(bad, 80e-6)


# OTA from its runs

def test_odd_part_drops_an_offset():
    inputs = np.linspace(-0.2, 0.2, 41)
    grid, odd = model.odd_part(inputs, 5e-6 + 1e-3 * inputs)
    assert grid == pytest.approx(inputs)
    assert odd * 1e6 == pytest.approx(1e3 * inputs, abs=1e-9)


def test_odd_part_averages_an_asymmetric_curve():
    inputs = np.arange(-8, 25) / 64
    currents = np.where(inputs > 0, 1e-3 * inputs, 3e-3 * inputs)
    grid, odd = model.odd_part(inputs, currents)
    assert grid == pytest.approx(np.arange(-8, 9) / 64)
    assert odd * 1e6 == pytest.approx(2e3 * grid, abs=1e-9)


def test_odd_part_refuses_a_bad_sweep():
    for inputs in ([0.1, 0.0, -0.1], [-0.1, 0.0, 0.0, 0.1], [-0.1, 0.1]):
        with pytest.raises(ModelError):
            model.odd_part(inputs, np.zeros(len(inputs)))


def test_odd_part_refuses_a_one_sided_sweep():
    for inputs in ([0.1, 0.2, 0.3, 0.4], [-0.4, -0.3, -0.2, -0.1], [-0.01, 0.1, 0.2, 0.3]):
        with pytest.raises(ModelError):
            model.odd_part(inputs, 1e-3 * np.asarray(inputs))


def sweep(pole_hz):
    frequency = np.logspace(3, 10, 71)
    return frequency, 0.4e-3 / (1 + 1j * frequency / pole_hz)


def test_fitted_pole():
    for pole_hz in (200e6, 50e6):
        frequency, response = sweep(pole_hz)
        assert model.fitted_pole(frequency, response) == pytest.approx(2 * np.pi * pole_hz, rel=1e-4)


def test_fitted_pole_ignores_phase_beyond_its_band():
    frequency, response = sweep(200e6)
    excess = np.where(frequency > 150e6, np.exp(-1j * np.radians(40)), 1)
    assert model.fitted_pole(frequency, response * excess) == pytest.approx(2 * np.pi * 200e6, rel=1e-4)


def test_fitted_pole_refuses_a_sweep_without_lag():
    frequency, _ = sweep(200e6)
    with pytest.raises(ModelError):
        model.fitted_pole(frequency, np.full(len(frequency), 0.4e-3 + 0j))
    coarse = np.array([1e3, 1e6, 1e7, 1e8, 1e9])
    with pytest.raises(ModelError):
        model.fitted_pole(coarse, 0.4e-3 / (1 + 1j * coarse / 1e6))


# Static errors

def test_gain_error():
    assert model.gain_error([0.3e-3, -0.6e-3], BETA) == pytest.approx([0.4e-3, -0.8e-3])


def test_integral_nonlinearity_of_a_bow():
    output = np.linspace(-0.5, 0.5, 11)
    line = 2e-3 + 1e-4 * output
    bow = 3 * model.LSB * (1 - (2 * output) ** 2)
    assert model.integral_nonlinearity(output, line + bow) == pytest.approx(3.0)
    assert model.integral_nonlinearity(output, line) == pytest.approx(0.0, abs=1e-9)


def test_integral_nonlinearity_takes_the_largest_deviation():
    output = np.linspace(-0.5, 0.5, 5)
    line = 2e-3 + 1e-4 * output
    for deviation in ([0, 1.5, 0, -2.5, 0], [0, -2.5, 0, 1.5, 0]):
        error = line + model.LSB * np.array(deviation)
        assert model.integral_nonlinearity(output, error) == pytest.approx(2.5)


def test_integral_nonlinearity_needs_three_levels():
    with pytest.raises(ModelError):
        model.integral_nonlinearity([-0.5, 0.5], [0.0, 1e-3])
    with pytest.raises(ModelError):
        model.integral_nonlinearity([-0.5, 0.0, 0.5], [0.0, 1e-3])


def test_inl_parts():
    output = np.linspace(-0.5, 0.5, 11)
    bow = 1 - (2 * output) ** 2
    input_voltage = BETA * (2 * model.LSB * bow + 1e-3 * output)
    levels = np.linspace(-0.5, 0.5, 5)
    steps = 1e-3 + 5e-4 * levels + model.LSB * (1 - (2 * levels) ** 2)
    parts = model.inl_parts(output, input_voltage, BETA, levels, steps)
    assert parts["ota"] == pytest.approx(2.0)
    assert parts["mux"] == pytest.approx(1.0)
    assert parts["sum"] == pytest.approx(3.0)


def test_inl_parts_need_the_swing_covered():
    levels = np.linspace(-0.5, 0.5, 5)
    steps = 1e-3 * levels
    inside = np.linspace(-0.505, 0.505, 11)
    model.inl_parts(inside, 1e-4 * inside, BETA, levels, steps)
    for output in (np.linspace(-0.52, 0.5, 11), np.linspace(-0.5, 0.52, 11)):
        with pytest.raises(ModelError):
            model.inl_parts(output, 1e-4 * output, BETA, levels, steps)
    with pytest.raises(ModelError):
        model.inl_parts(inside, 1e-4 * inside, BETA, [-0.5, 0.5], [0.0, 1e-3])


# Noise

def test_sampled_noise():
    assert model.sampled_noise(85, 3e-12) * 1e6 == pytest.approx(57.4, abs=0.05)
    assert model.total_noise(30e-6, 40e-6) == pytest.approx(50e-6)
