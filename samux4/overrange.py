"""Reads of the over-range bench: channel 2 beyond the rails across one hold, the others read as usual."""

import os
import sys

import numpy as np

from samux4.frame import READ_DELAY, slot_edges
from samux4.waveform import WaveformError, crossings, load_table, value_at

CHANNELS = 4
FRAMES = 2
OVERRANGE_FRAME = 0
OVERRANGE_CHANNEL = 2
HOLD = 400e-9

# The pins must really sit beyond the rails for the whole hold, allowing for
# the drop across the 500 Ohm source while the clamps conduct.
PIN_BEYOND = 0.25

COLUMNS = ["outp", "outn", "busy", "overrun", "vsupply", "supply", "pin2p", "pin2n"] + [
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
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise OverrangeError(f"columns missing: {' '.join(missing)}")

    time = table["time"]
    differential = table["outp"] - table["outn"]
    threshold = 0.5 * float(np.median(table["vsupply"]))

    # frame checks
    if np.max(table["overrun"]) > threshold:
        raise OverrangeError("overrun rose")
    starts = crossings(time, table["busy"], threshold, +1)
    if len(starts) != FRAMES:
        raise OverrangeError(f"busy pulsed {len(starts)} times, {FRAMES} frames were run")
    ends = np.append(starts[1:], time[-1])

    # the driven pins stay beyond the rails across the whole hold
    hold = (time >= starts[OVERRANGE_FRAME]) & (time <= starts[OVERRANGE_FRAME] + HOLD)
    above = np.min(table["pin2p"][hold] - table["supply"][hold])
    below = np.max(table["pin2n"][hold])
    if above < PIN_BEYOND or below > -PIN_BEYOND:
        raise OverrangeError(
            f"channel {OVERRANGE_CHANNEL}'s pins came within {above * 1e3:.0f} mV of vdd "
            f"and {-below * 1e3:.0f} mV of ground in the over-range hold"
        )

    # reads 2 ns after each enable falls
    reads = np.zeros((FRAMES, CHANNELS))
    inputs = np.zeros((FRAMES, CHANNELS))
    for k in range(CHANNELS):
        pairs = slot_edges(time, table[f"en{k + 1}"], threshold, starts, ends)
        if pairs is None:
            raise OverrangeError(f"en{k + 1} does not open and close once in every frame")
        for f, (_, fall) in enumerate(pairs):
            reads[f, k] = value_at(time, differential, fall + READ_DELAY)
            inputs[f, k] = value_at(time, table[f"vin{k + 1}"], starts[f])

    errors = [abs(reads[f, k - 1] - inputs[f, k - 1]) for f, k in judged_reads()]
    figures = {"static_err_mv": float(max(errors)) * 1e3}
    return figures, reads, inputs


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overrange.dat")

    try:
        figures, reads, inputs = analyse(load_table(path))
    except (OverrangeError, WaveformError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1

    for f in range(FRAMES):
        cells = " ".join(f"{reads[f, k] * 1e3:9.3f}/{inputs[f, k] * 1e3:8.2f}" for k in range(CHANNELS))
        print(f"* frame {f + 1} read/input mV: {cells}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
