"""Error and noise model of samux4, from block simulations"""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0          # differential, V peak to peak
LSB = FULL_SCALE / 4096   # 12 bits
SETTLING_HALF_LIMIT = 125e-6

# Time from the phase edge that starts a slot to the converter's read. Channel
# 1 starts when p2 closes, 2 to 4 when their enable closes.
SETTLE_TIME = {1: 85e-9, 2: 89e-9, 3: 89e-9, 4: 89e-9}


@dataclass
class Ota:
    """OTA at one bias: transconductance and largest output current a side"""

    ratio: float
    transconductance: float   # A/V, output current a side over differential input
    current_max: float        # A, output current a side when slewing
    input_capacitance: float  # F, a side
    output_capacitance: float
    pole: float = np.inf      # rad/s, the fold node's pole in the transconductance


@dataclass
class Slice:
    """Differential-mode capacitances a side, from the extracted netlist and the block runs"""

    sampling: float      # Cs
    sum_node: float      # Cp, everything else on the OTA input
    output: float        # on the SHA output, Cs and Cp aside
    load: float          # converter and mux on the load side
    mux_resistance: float

    @property
    def feedback_factor(self):
        return self.sampling / (self.sampling + self.sum_node)

    @property
    def self_capacitance(self):
        """Output node with the feedback network, Cs in series with Cp"""
        series = self.sampling * self.sum_node / (self.sampling + self.sum_node)
        return self.output + series


# Settling in a slot
#
# Per side, the SHA output v_a carries C_a and reaches the load v_l (C_l)
# through the mux resistance R. Both are errors from their final value. The
# OTA sees the output through the feedback factor, and its current i follows
# the transconductance G through the fold node's pole p:
#   di/dt = -p (i + 2 beta G v_a)     linear
#   i = -I_max sign(v_a)              slewing, while 2 beta G |v_a| > I_max
# and
#   C_a dv_a/dt = i - (v_a - v_l) / R
#   C_l dv_l/dt = (v_a - v_l) / R
# The state is (v_a, v_l, i). Without the pole, i is 2 beta G v_a at once.

def loop_transconductance(slice_, ota):
    return 2 * slice_.feedback_factor * ota.transconductance


def linear_matrix(slice_, ota):
    c_a = slice_.self_capacitance
    c_l = slice_.load
    r = slice_.mux_resistance
    g_loop = loop_transconductance(slice_, ota)
    if np.isinf(ota.pole):
        return np.array([
            [-(g_loop + 1 / r) / c_a, 1 / (r * c_a), 0.0],
            [1 / (r * c_l), -1 / (r * c_l), 0.0],
            [0.0, 0.0, 0.0],
        ])
    p = ota.pole
    return np.array([
        [-1 / (r * c_a), 1 / (r * c_a), 1 / c_a],
        [1 / (r * c_l), -1 / (r * c_l), 0.0],
        [-p * g_loop, 0.0, -p],
    ])


def slewing_matrix(slice_):
    """The network driven by the OTA's current, held constant"""
    c_a = slice_.self_capacitance
    c_l = slice_.load
    r = slice_.mux_resistance
    return np.array([
        [-1 / (r * c_a), 1 / (r * c_a), 1 / c_a],
        [1 / (r * c_l), -1 / (r * c_l), 0.0],
        [0.0, 0.0, 0.0],
    ])


def response(matrix, state, time):
    return expm(matrix * time) @ state


def settle(slice_, ota, start, time, grid=400, steps=60):
    """Errors (v_a, v_l) a side after time, from the start errors, and the time spent slewing

    The OTA slews wherever its linear current would exceed its largest
    current. Each phase runs in closed form, and a change of phase is found
    on a time grid and then by bisection.
    """
    g_loop = loop_transconductance(slice_, ota)
    v_linear = ota.current_max / g_loop
    linear = linear_matrix(slice_, ota)
    slewing = slewing_matrix(slice_)

    v_a, v_l = start
    state = np.array([v_a, v_l, -g_loop * v_a])
    elapsed = 0.0
    slew_time = 0.0
    while elapsed < time:
        remaining = time - elapsed
        in_slew = abs(state[0]) > v_linear
        if in_slew:
            state[2] = -ota.current_max * np.sign(state[0])
        matrix = slewing if in_slew else linear

        def changed(t, matrix=matrix, state=state, in_slew=in_slew):
            return (abs(response(matrix, state, t)[0]) > v_linear) != in_slew

        times = np.linspace(0.0, remaining, grid + 1)[1:]
        first = next((t for t in times if changed(t)), None)
        if first is None:
            duration = remaining
        else:
            low, high = first - remaining / grid, first
            for _ in range(steps):
                middle = 0.5 * (low + high)
                if changed(middle):
                    high = middle
                else:
                    low = middle
            duration = high
        state = response(matrix, state, duration)
        if np.isinf(ota.pole) and not in_slew:
            state[2] = -g_loop * state[0]
        if in_slew:
            slew_time += duration
        elapsed += duration
    return state[:2], slew_time


def start_errors(channel, target):
    """Start errors a side: channel 1 flips from vcm, 2 to 4 start settled

    The load comes from the opposite full scale in every slot.
    """
    output = -target if channel == 1 else 0.0
    return np.array([output, -2 * target])


def step_after_sharing(slice_, channel, target):
    """The step left once the load has shared its charge with the output, a side"""
    output, load = start_errors(channel, target)
    c_a = slice_.self_capacitance
    c_l = slice_.load
    return abs((c_a * output + c_l * load) / (c_a + c_l))


def settling_error(slice_, ota, channel, time=None, target=0.25, droop=0.0):
    """Differential error of the read against a read 400 ns later, in V"""
    if time is None:
        time = SETTLE_TIME[channel]
    errors, _ = settle(slice_, ota, start_errors(channel, target), time)
    return abs(2 * errors[1] - droop)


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
    logs = np.log([errors_by_ratio[r] for r in ratios])
    if not np.all(np.diff(logs) < 0):
        raise ValueError("the error does not fall with the ratio")
    return float(np.interp(np.log(error), logs[::-1], ratios[::-1]))


# Static errors

def gain_error(input_voltage, feedback_factor):
    """Output error a held value carries, from the OTA input it needs"""
    return np.asarray(input_voltage) / feedback_factor


def integral_nonlinearity(output_voltage, input_voltage, feedback_factor):
    """Worst deviation from the end-point line of the held output, in LSB"""
    output_voltage = np.asarray(output_voltage)
    error = gain_error(input_voltage, feedback_factor)
    first, last = output_voltage[0], output_voltage[-1]
    slope = (error[-1] - error[0]) / (last - first)
    line = error[0] + slope * (output_voltage - first)
    return float(np.max(np.abs(error - line)) / LSB)


def incremental_gain(output_voltage, input_voltage):
    return np.gradient(np.asarray(output_voltage), np.asarray(input_voltage))


# Noise

def sampled_noise(temperature_c, sampling):
    """2kT/Cs, both sides"""
    return np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / sampling)


def total_noise(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))
