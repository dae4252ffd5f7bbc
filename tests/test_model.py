"""Known answers for the settling model"""

import numpy as np
import pytest

from samux4 import model

C_SAMPLING = 3e-12
C_SUM = 0.3e-12
C_OUTPUT = 4e-12
C_LOAD = 1e-12


def slice_(resistance=1e-3):
    return model.Slice(sampling=C_SAMPLING, sum_node=C_SUM, output=C_OUTPUT, load=C_LOAD,
                       mux_resistance=resistance)


def ota(transconductance=0.35e-3, current_max=1.0, pole=np.inf):
    return model.Ota(ratio=7, transconductance=transconductance, current_max=current_max,
                     input_capacitance=0.0, output_capacitance=0.0, pole=pole)


def time_constant(slice_, ota):
    total = slice_.self_capacitance + slice_.load
    return total / (2 * slice_.feedback_factor * ota.transconductance)


def test_feedback_network():
    s = slice_()
    assert s.feedback_factor == pytest.approx(3 / 3.3)
    assert s.self_capacitance == pytest.approx(C_OUTPUT + 3 * 0.3 / 3.3 * 1e-12)


def test_single_pole_step():
    s, o = slice_(), ota()
    tau = time_constant(s, o)
    start = np.array([-0.1, -0.1])
    for time in (tau, 5 * tau, 10 * tau):
        errors, slewing = model.settle(s, o, start, time)
        assert slewing == 0
        assert errors[1] == pytest.approx(-0.1 * np.exp(-time / tau), rel=1e-3)


def test_slew_limited_step():
    s = slice_()
    o = ota(current_max=20e-6)
    tau = time_constant(s, o)
    g_loop = 2 * s.feedback_factor * o.transconductance
    linear_range = o.current_max / g_loop
    total = s.self_capacitance + s.load
    step = 0.3
    slew_time = (step - linear_range) * total / o.current_max
    time = slew_time + 6 * tau
    errors, slewing = model.settle(s, o, np.array([-step, -step]), time)
    assert slewing == pytest.approx(slew_time, rel=1e-3)
    assert errors[1] == pytest.approx(-linear_range * np.exp(-6 * tau / tau), rel=1e-3)


def test_slewing_costs_time():
    s = slice_()
    fast = model.settling_error(s, ota(), 1, time=80e-9)
    slow = model.settling_error(s, ota(current_max=20e-6), 1, time=80e-9)
    assert slow > 2 * fast


def test_charge_sharing_through_the_mux():
    s = slice_(resistance=300)
    o = ota(transconductance=1e-12)
    errors, _ = model.settle(s, o, model.start_errors(4, 0.25), 20e-9)
    shared = -0.5 * C_LOAD / (s.self_capacitance + C_LOAD)
    assert errors[0] == pytest.approx(shared, rel=1e-3)
    assert errors[1] == pytest.approx(shared, rel=1e-3)
    assert model.step_after_sharing(s, 4, 0.25) == pytest.approx(-shared)


def test_second_pole_speeds_the_closed_loop():
    s = slice_()
    tau = time_constant(s, ota())
    single = model.settling_error(s, ota(), 4, time=10 * tau)
    with_pole = model.settling_error(s, ota(pole=15 / tau), 4, time=10 * tau)
    assert with_pole < single


def test_integral_nonlinearity_of_a_bow():
    output = np.linspace(-0.5, 0.5, 11)
    beta = 0.9
    bow = 4 * model.LSB * beta * (1 - (2 * output) ** 2) + 1e-4 * output
    assert model.integral_nonlinearity(output, bow, beta) == pytest.approx(4.0)
    assert model.integral_nonlinearity(output, 1e-4 * output, beta) == pytest.approx(0.0, abs=1e-9)


def test_smallest_ratio():
    errors = {5: 300e-6, 6: 130e-6, 7: 60e-6, 8: 20e-6}
    assert model.smallest_ratio(errors) == 7
    assert model.smallest_ratio({5: 300e-6}) is None
    assert model.ratio_for_error(errors, 130e-6) == pytest.approx(6)


def test_sampled_noise():
    assert model.sampled_noise(85, 3e-12) * 1e6 == pytest.approx(57.4, abs=0.1)
