"""Reads of the over-range bench: channel 2 beyond the rails across one hold, the others read as usual."""

import sys

import numpy as np

from samux4.frame import frame_windows, report, slot_reads

CHANNELS = 4
FRAMES = 2
OVERRANGE_FRAME = 0
OVERRANGE_CHANNEL = 2
HOLD = 400e-9

# The pins must really sit beyond the rails for the whole hold. The sources
# are 1 V beyond, less the drop across 500 Ohm while the clamps conduct.
PIN_BEYOND = 0.5

COLUMNS = ["outp", "outn", "busy", "overrun", "ready", "vsupply", "supply", "pin2p", "pin2n"] + [
    f"{name}{k}" for k in range(1, CHANNELS + 1) for name in ("en", "vin")
]


class OverrangeError(Exception):
    pass


def judged_reads():
    """(frame, channel) pairs that must read their input: the other channels in the
    over-range frame and the driven channel in the frame after it."""
    pairs = [(OVERRANGE_FRAME, k) for k in range(1, CHANNELS + 1) if k != OVERRANGE_CHANNEL]
    return pairs + [(OVERRANGE_FRAME + 1, OVERRANGE_CHANNEL)]


def analyse(table):
    differential, threshold, starts, ends = frame_windows(table, COLUMNS, FRAMES, OverrangeError)
    time = table["time"]

    # the driven pins stay beyond the rails across the whole hold
    hold = (time >= starts[OVERRANGE_FRAME]) & (time <= starts[OVERRANGE_FRAME] + HOLD)
    above = np.min(table["pin2p"][hold] - table["supply"][hold])
    below = np.max(table["pin2n"][hold])
    if above < PIN_BEYOND or below > -PIN_BEYOND:
        raise OverrangeError(
            f"channel {OVERRANGE_CHANNEL}'s pins came within {above * 1e3:.0f} mV of vdd "
            f"and {-below * 1e3:.0f} mV of ground in the over-range hold"
        )

    reads, _, inputs = slot_reads(table, differential, threshold, starts, ends, OverrangeError)

    errors = [abs(reads[f, k - 1] - inputs[f, k - 1]) for f, k in judged_reads()]
    figures = {"static_err_mv": float(max(errors)) * 1e3}
    return figures, reads, inputs


def main(argv):
    return report(argv, "overrange", analyse, OverrangeError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
