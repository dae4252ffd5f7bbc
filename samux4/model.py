"""Error and noise model of samux4, from block simulations"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0          # differential, V peak to peak
LSB = FULL_SCALE / 4096   # 12 bits
TARGET = 0.25             # full scale a side, V
SETTLING_HALF_LIMIT = 125e-6
NOISE_TEMPERATURE = 85.0  # C, where the noise row is stated

# Budget of the error at a read, from the plan's settling budget. Slewing and
# linear settling share one part, and the rest of 250 uV is margin.
BUDGET = {"settling": 100e-6, "kickback": 50e-6, "droop": 25e-6, "read": 250e-6}


class ModelError(Exception):
    """The model cannot give a figure from what it was given"""


@dataclass
class Ota:
    """OTA at one bias: its output current a side against its differential input"""

    ratio: float
    transconductance: float   # A/V, output current a side over differential input
    current_max: float        # A, output current a side when slewing
    input_capacitance: float  # F, a side
    output_capacitance: float
    pole: float = np.inf      # rad/s, the fold node's pole in the transconductance
    transfer_input: tuple = ()    # V, differential input of the open-loop sweep
    transfer_current: tuple = ()  # A, output current a side there, odd in the input

    def current(self, differential_input):
        """Output current a side; a hard limit at current_max where no sweep was given"""
        if len(self.transfer_input):
            return np.interp(differential_input, self.transfer_input, self.transfer_current)
        return np.clip(self.transconductance * differential_input, -self.current_max, self.current_max)


@dataclass
class Slice:
    """Differential-mode capacitances a side, from the extracted netlist and the block runs"""

    sampling: float      # Cs
    sum_node: float      # Cp, everything else on the OTA input
    output: float        # on the SHA output, Cs and Cp aside
    load: float          # converter, wire and mux on the load side
    mux_resistance: tuple  # Ohm, the side at the top of the swing and the side at the bottom
    bottom_plate: float = 0.0  # the part of output on Cs's bottom plate

    @property
    def feedback_factor(self):
        return self.sampling / (self.sampling + self.sum_node)

    @property
    def self_capacitance(self):
        """Output node with the feedback network, Cs in series with Cp"""
        series = self.sampling * self.sum_node / (self.sampling + self.sum_node)
        return self.output + series

    @property
    def reset_share(self):
        """The share of the output node's charge that track leaves at vcm

        The bottom plate and Cs in series with Cp were charged to the input in
        track, which is where the flip ends.
        """
        return (self.output - self.bottom_plate) / self.self_capacitance


@dataclass
class Window:
    """A slot's edges, in s after the phase edge that starts it

    Channel 1 starts when p2 closes, and the load joins when en1 closes.
    Channels 2 to 4 start when their enable closes. The read comes after the
    enable opens, while the load holds what it had then.
    """

    connect: float
    disconnect: float

    def __post_init__(self):
        if not 0 <= self.connect < self.disconnect:
            raise ModelError(f"a window must connect ({self.connect:g} s) before it disconnects "
                             f"({self.disconnect:g} s)")


# Settling in a slot
#
# Each side's SHA output v_a carries C_a and reaches the load v_l (C_l)
# through its mux resistance R, from the window's connect edge to its
# disconnect edge. Both are errors from their final value, in the direction
# of the signal on either side. The OTA sees the differential output through
# the feedback factor, and its current i a side follows its transfer curve I
# through the fold node's pole p:
#   di/dt = p (-I(beta (v_ap + v_an)) - i)
#   C_a dv_a/dt = i - (v_a - v_l) / R
#   C_l dv_l/dt = (v_a - v_l) / R
# The state is (v_ap, v_lp, v_an, v_ln, i). Linear settling takes I as the
# transconductance alone. The read's differential error is v_lp + v_ln.

def loop_transconductance(slice_, ota):
    return 2 * slice_.feedback_factor * ota.transconductance


def derivative(slice_, ota, window, linear):
    c_a = slice_.self_capacitance
    c_l = slice_.load
    beta = slice_.feedback_factor
    resistance_p, resistance_n = slice_.mux_resistance

    def drive(v_ap, v_an):
        differential_input = beta * (v_ap + v_an)
        if linear:
            return -ota.transconductance * differential_input
        return -ota.current(differential_input)

    def step(time, state):
        v_ap, v_lp, v_an, v_ln, current = state
        joined = window.connect <= time <= window.disconnect
        share_p = (v_ap - v_lp) / resistance_p if joined else 0.0
        share_n = (v_an - v_ln) / resistance_n if joined else 0.0
        if np.isinf(ota.pole):
            current = drive(v_ap, v_an)
            current_rate = 0.0
        else:
            current_rate = ota.pole * (drive(v_ap, v_an) - current)
        return [(current - share_p) / c_a, share_p / c_l,
                (current - share_n) / c_a, share_n / c_l, current_rate]

    return step


def settle(slice_, ota, start, window, linear=False, samples=4000):
    """Differential errors (SHA output, load) at the disconnect edge, and the time spent slewing

    start is (output, load) a side. The OTA's current starts from zero, as it
    leaves reset or a settled hold, and it slews while its linear current
    would exceed its largest current.
    """
    step = derivative(slice_, ota, window, linear)
    output, load = start
    state = [output, load, output, load, 0.0]
    breaks = [0.0, window.connect, window.disconnect] if window.connect > 0 else [0.0, window.disconnect]
    slew_time = 0.0
    for begin, end in zip(breaks[:-1], breaks[1:]):
        solution = solve_ivp(step, (begin, end), state, method="LSODA", rtol=1e-10, atol=1e-14,
                             dense_output=True, max_step=(end - begin) / 50)
        if not solution.success:
            raise ModelError(f"the settling run failed: {solution.message}")
        state = solution.y[:, -1]
        middles = begin + (np.arange(samples) + 0.5) * (end - begin) / samples
        v_ap, _, v_an, _, _ = solution.sol(middles)
        demand = np.abs(slice_.feedback_factor * (v_ap + v_an)) * ota.transconductance
        slew_time += (end - begin) * np.count_nonzero(demand > ota.current_max) / samples
    v_ap, v_lp, v_an, v_ln, _ = state
    if not np.all(np.isfinite(state)):
        raise ModelError("the settling run gave values that are not numbers")
    return np.array([v_ap + v_an, v_lp + v_ln]), (0.0 if linear else slew_time)


def start_errors(slice_, channel, target=TARGET):
    """Start errors a side: channel 1 flips from vcm, 2 to 4 start settled

    Channel 1's output node starts at vcm but for the charge that its bottom
    plate and Cs bring in when p2 closes. The load comes from the opposite
    full scale in every slot.
    """
    output = -target * slice_.reset_share if channel == 1 else 0.0
    return np.array([output, -2 * target])


def settling_parts(slice_, ota, channel, window, target=TARGET, droop=0.0):
    """The read's differential error and its parts, in V with their signs

    By superposition of the linear response, the flip is the step of the SHA
    output with the load already beside it, and the kickback is the charge
    that the load shares with the output when the enable closes. Slewing is
    what the large-signal current adds to both. droop is the held output's
    change over the reference's 400 ns, which moves the reference instead of
    the read.
    """
    output, load = start_errors(slice_, channel, target)
    total, slew_time = settle(slice_, ota, (output, load), window)
    flip, _ = settle(slice_, ota, (output, output), window, linear=True)
    kickback, _ = settle(slice_, ota, (0.0, load - output), window, linear=True)
    return {
        "slewing_time": slew_time,
        "slewing": total[1] - flip[1] - kickback[1],
        "linear": flip[1],
        "kickback": kickback[1],
        "droop": -droop,
        "read": total[1] - droop,
    }


def settling_error(slice_, ota, channel, window, target=TARGET, droop=0.0):
    """Differential error of the read against a read 400 ns later, in V"""
    output, load = start_errors(slice_, channel, target)
    errors, _ = settle(slice_, ota, (output, load), window)
    return abs(errors[1] - droop)


# Smallest ratio

def smallest_ratio(errors_by_ratio, limit=SETTLING_HALF_LIMIT):
    """Smallest ratio whose error, and every larger ratio's, is within the limit"""
    ratios = sorted(errors_by_ratio)
    smallest = None
    for ratio in reversed(ratios):
        if errors_by_ratio[ratio] > limit:
            break
        smallest = ratio
    return smallest


def ratio_for_error(errors_by_ratio, error):
    """Ratio at which the error falls to the value, log-interpolated"""
    ratios = np.array(sorted(errors_by_ratio))
    if len(ratios) < 2:
        raise ModelError("the error needs two ratios to be interpolated")
    logs = np.log([errors_by_ratio[r] for r in ratios])
    if not np.all(np.diff(logs) < 0):
        raise ModelError("the error does not fall with the ratio")
    return float(np.interp(np.log(error), logs[::-1], ratios[::-1]))


# OTA from its runs

def odd_part(inputs, currents):
    """The transfer curve's odd part, which drops the offset and averages the two directions"""
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(inputs) < 3 or np.any(np.diff(inputs) <= 0):
        raise ModelError("the transfer sweep needs rising inputs")
    reach = min(-inputs[0], inputs[-1])
    grid = inputs[np.abs(inputs) <= reach]
    if len(grid) < 3:
        raise ModelError("the transfer sweep does not reach across zero")
    odd = 0.5 * (np.interp(grid, inputs, currents) - np.interp(-grid, inputs, currents))
    return grid, odd


def fitted_pole(frequency, response, largest_lag=np.radians(30)):
    """Single pole that fits a transconductance's sweep, in rad/s

    The response is taken against its first point, and the fit uses every
    point up to the first whose lag reaches largest_lag: 1/h = 1 + j f/f_pole
    by least squares on the imaginary part.
    """
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(response) / response[0]
    lag = -np.angle(relative)
    beyond = np.nonzero(lag >= largest_lag)[0]
    if len(beyond) == 0 or beyond[0] < 4:
        raise ModelError("the sweep does not reach the pole, or reaches it at once")
    band = slice(1, beyond[0])
    inverse = 1 / relative[band]
    f = frequency[band]
    slope = np.sum(f * inverse.imag) / np.sum(f * f)
    if not slope > 0:
        raise ModelError("the transconductance shows no lag")
    return 2 * np.pi / slope


# Static errors

def gain_error(input_voltage, feedback_factor):
    """Output error a held value carries, from the OTA input it needs"""
    return np.asarray(input_voltage) / feedback_factor


def integral_nonlinearity(output_voltage, error):
    """Worst deviation of an output error from its end-point line, in LSB"""
    output_voltage = np.asarray(output_voltage, dtype=float)
    error = np.asarray(error, dtype=float)
    if len(output_voltage) < 3 or len(error) != len(output_voltage):
        raise ModelError("an INL needs at least three levels with one error each")
    first, last = output_voltage[0], output_voltage[-1]
    slope = (error[-1] - error[0]) / (last - first)
    line = error[0] + slope * (output_voltage - first)
    return float(np.max(np.abs(error - line)) / LSB)


def inl_parts(output_voltage, input_voltage, feedback_factor, charge_output, charge_step):
    """INL of the OTA's gain error, of the mux charge, and of their sum, in LSB

    The mux charge is measured at a few levels and taken as linear between
    them on the OTA's output grid, which may overhang the levels by 1% of
    full scale.
    """
    output_voltage = np.asarray(output_voltage, dtype=float)
    charge_output = np.asarray(charge_output, dtype=float)
    overhang = 0.01 * FULL_SCALE
    if output_voltage[0] < charge_output[0] - overhang or output_voltage[-1] > charge_output[-1] + overhang:
        raise ModelError("the mux charge does not cover the OTA's swing")
    ota = gain_error(input_voltage, feedback_factor)
    mux = np.interp(output_voltage, charge_output, charge_step)
    return {
        "ota": integral_nonlinearity(output_voltage, ota),
        "mux": integral_nonlinearity(charge_output, charge_step),
        "sum": integral_nonlinearity(output_voltage, ota + mux),
    }


def incremental_gain(output_voltage, input_voltage):
    return np.gradient(np.asarray(output_voltage), np.asarray(input_voltage))


# Noise

def sampled_noise(temperature_c, sampling):
    """2kT/Cs, both sides"""
    return np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / sampling)


def total_noise(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))
