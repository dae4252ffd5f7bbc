"""Reads of the modes bench: the first frame after standby against its reference frame."""

import sys

import numpy as np

from samux4.frame import EXTENSION, EXTENSION_TOLERANCE, OPENING_LEAD, OPENING_TOLERANCE, READ_DELAY
from samux4.frame import frame_windows, report
from samux4.waveform import average, crossings, value_at

CHANNELS = 4
FRAMES = 3
FULL, JUDGED, REFERENCE = 0, 1, 2
ENABLED = {FULL: (1, 2, 3, 4), JUDGED: (2, 3), REFERENCE: (2, 3)}
FIRST = 2

# The judged convert is raised at the first edge with ready high and taken at
# the next one, so busy follows ready by two cycles and the bridges' delays.
READY_TO_FRAME = 25e-9
STANDBY_LEAST = 900e-9

COLUMNS = ["outp", "outn", "busy", "overrun", "ready", "vsupply", "isupply"] + [
    f"{name}{k}" for k in range(1, CHANNELS + 1) for name in ("en", "vin", "on", "first")
]


class ModesError(Exception):
    pass


def levels(table, name, time, threshold):
    return [int(value_at(table["time"], table[f"{name}{k}"], time) > threshold) for k in range(1, CHANNELS + 1)]


def slots(table, threshold, starts, ends):
    """(rise, fall) of every enable in each frame, and a check that only the frame's channels were read."""
    time = table["time"]
    found = []
    for f, (start, end) in enumerate(zip(starts, ends)):
        pairs = {}
        for k in range(1, CHANNELS + 1):
            rises = crossings(time, table[f"en{k}"], threshold, +1)
            falls = crossings(time, table[f"en{k}"], threshold, -1)
            rise = rises[(rises >= start) & (rises < end)]
            fall = falls[(falls >= start) & (falls < end)]
            if k not in ENABLED[f]:
                if len(rise) or len(fall):
                    raise ModesError(f"channel {k} was read in frame {f + 1}, which does not enable it")
                continue
            if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
                raise ModesError(f"en{k} does not open and close once in frame {f + 1}")
            pairs[k] = (rise[0], fall[0])
        order = sorted(pairs, key=lambda k: pairs[k][0])
        if order != list(ENABLED[f]):
            raise ModesError(f"frame {f + 1} read its channels in the order {order}")
        found.append(pairs)
    return found


def check_wake(table, threshold, starts):
    """Standby between the first two frames, channels 2 and 3 after it, and the judged convert at once."""
    time = table["time"]
    between = (time > starts[FULL]) & (time < starts[JUDGED])
    all_off = np.all([table[f"on{k}"] < threshold for k in range(1, CHANNELS + 1)], axis=0) & between
    if not np.any(all_off):
        raise ModesError("the bank never went to standby between the first two frames")
    standby_start = time[np.argmax(all_off)]
    standby_end = time[len(all_off) - 1 - np.argmax(all_off[::-1])]
    if standby_end - standby_start < STANDBY_LEAST:
        raise ModesError(f"standby lasted {(standby_end - standby_start) * 1e9:.0f} ns")

    for frame in (JUDGED, REFERENCE):
        on = levels(table, "on", starts[frame], threshold)
        first = levels(table, "first", starts[frame], threshold)
        if on != [0, 1, 1, 0] or first != [0, 1, 0, 0]:
            raise ModesError(f"frame {frame + 1} ran with on {on} and first {first}, not channels 2 and 3")

    rises = crossings(time, table["ready"], threshold, +1)
    rises = rises[(rises > standby_end) & (rises < starts[JUDGED])]
    if len(rises) != 1:
        raise ModesError("ready did not rise once between the wake-up and the judged frame")
    if starts[JUDGED] - rises[0] > READY_TO_FRAME:
        raise ModesError(f"the judged frame started {(starts[JUDGED] - rises[0]) * 1e9:.1f} ns after ready rose")
    return standby_start, standby_end, rises[0]


def analyse(table):
    differential, threshold, starts, ends = frame_windows(table, COLUMNS, FRAMES, ModesError)
    time = table["time"]
    pairs = slots(table, threshold, starts, ends)
    standby_start, standby_end, ready_rise = check_wake(table, threshold, starts)

    reads = np.zeros((FRAMES, CHANNELS))
    inputs = np.zeros((FRAMES, CHANNELS))
    for f in range(FRAMES):
        for k, (rise, fall) in pairs[f].items():
            reads[f, k - 1] = value_at(time, differential, fall + READ_DELAY)
            inputs[f, k - 1] = value_at(time, table[f"vin{k}"], starts[f])

    # judged slots open from the opposite full scale
    for k in ENABLED[JUDGED]:
        rise = pairs[JUDGED][k][0]
        miss = abs(value_at(time, differential, rise - OPENING_LEAD) + inputs[JUDGED, k - 1])
        if miss > OPENING_TOLERANCE:
            raise ModesError(f"channel {k}'s judged slot opened {miss * 1e3:.2f} mV away from the opposite full scale")

    # reference slots held open 400 ns longer
    for k in ENABLED[REFERENCE]:
        (judged_rise, judged_fall), (reference_rise, reference_fall) = pairs[JUDGED][k], pairs[REFERENCE][k]
        extra = (reference_fall - reference_rise) - (judged_fall - judged_rise)
        if abs(extra - EXTENSION) > EXTENSION_TOLERANCE:
            raise ModesError(f"channel {k}'s reference slot lasted {extra * 1e9:.1f} ns longer than its judged slot")

    figures = {}
    for k in ENABLED[JUDGED]:
        figures[f"err_ch{k}_uv"] = abs(reads[JUDGED, k - 1] - reads[REFERENCE, k - 1]) * 1e6
    judged = list(k - 1 for k in ENABLED[JUDGED])
    figures["static_err_mv"] = float(np.max(np.abs(reads[JUDGED, judged] - inputs[JUDGED, judged]))) * 1e3
    figures["wake_ns"] = (ready_rise - standby_end) * 1e9
    power = table["vsupply"] * table["isupply"]
    middle = 0.5 * (standby_start + standby_end)
    figures["standby_uw"] = average(time, power, middle, standby_end) * 1e6
    return figures, reads, inputs


def main(argv):
    return report(argv, "modes", analyse, ModesError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
