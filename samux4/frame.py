"""Reads, settling errors, power and frame checks from the frame bench's waveforms."""

import os
import sys

import numpy as np

from samux4.waveform import WaveformError, average, crossings, load_table, value_at

# Frame 0 has distinct inputs, 1 and 2 alternate at full scale (2 is judged),
# and frame 3 is the reference, with every slot extended by 400 ns.
CHANNELS = 4
FRAMES = 4
DISTINCT = 0
FIRST_ALTERNATING = 1
JUDGED = 2
EXTENDED = {1: 3, 2: 3, 3: 3, 4: 3}

READ_DELAY = 2e-9
EXTENSION = 400e-9
EXTENSION_TOLERANCE = 2e-9
OPENING_TOLERANCE = 5e-3
OPENING_LEAD = 1e-9
FRAME_PERIOD = 1e-6

COLUMNS = ["outp", "outn", "busy", "overrun", "ready", "vsupply", "isupply"] + [
    f"{name}{k}" for k in range(1, CHANNELS + 1) for name in ("en", "vin")
]


class FrameError(Exception):
    pass


def slot_edges(time, enable, threshold, starts, ends):
    """One (rise, fall) pair of a slot enable in every frame window."""
    rises = crossings(time, enable, threshold, +1)
    falls = crossings(time, enable, threshold, -1)
    pairs = []
    for start, end in zip(starts, ends):
        rise = rises[(rises >= start) & (rises < end)]
        fall = falls[(falls >= start) & (falls < end)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            return None
        pairs.append((rise[0], fall[0]))
    return pairs


def frame_windows(table, columns, frames, error):
    """Differential output, logic threshold and each frame's start and end, after the frame checks."""
    missing = [name for name in columns if name not in table]
    if missing:
        raise error(f"columns missing: {' '.join(missing)}")

    time = table["time"]
    differential = table["outp"] - table["outn"]
    threshold = 0.5 * float(np.median(table["vsupply"]))

    if np.max(table["overrun"]) > threshold:
        raise error("overrun rose")
    starts = crossings(time, table["busy"], threshold, +1)
    if len(starts) != frames:
        raise error(f"busy pulsed {len(starts)} times, {frames} frames were run")
    for start in starts:
        if value_at(time, table["ready"], start) < threshold:
            raise error(f"a frame started at {start * 1e9:.1f} ns with ready low")
    ends = np.append(starts[1:], time[-1])
    return differential, threshold, starts, ends


def slot_lengths(table, threshold, starts, ends, error):
    """How long each channel's enable stayed high in every frame."""
    time = table["time"]
    lengths = np.zeros((len(starts), CHANNELS))
    for k in range(CHANNELS):
        pairs = slot_edges(time, table[f"en{k + 1}"], threshold, starts, ends)
        if pairs is None:
            raise error(f"en{k + 1} does not open and close once in every frame")
        for f, (rise, fall) in enumerate(pairs):
            lengths[f, k] = fall - rise
    return lengths


def slot_reads(table, differential, threshold, starts, ends, error):
    """Each channel's read 2 ns after its enable falls, the load before its slot opens, and its input."""
    time = table["time"]
    frames = len(starts)
    reads = np.zeros((frames, CHANNELS))
    openings = np.zeros((frames, CHANNELS))
    inputs = np.zeros((frames, CHANNELS))
    for k in range(CHANNELS):
        pairs = slot_edges(time, table[f"en{k + 1}"], threshold, starts, ends)
        if pairs is None:
            raise error(f"en{k + 1} does not open and close once in every frame")
        for f, (rise, fall) in enumerate(pairs):
            reads[f, k] = value_at(time, differential, fall + READ_DELAY)
            # The load is taken 1 ns before the enable rises, because at the
            # crossing itself the fast LVT branch already conducts and kicks it.
            openings[f, k] = value_at(time, differential, rise - OPENING_LEAD)
            inputs[f, k] = value_at(time, table[f"vin{k + 1}"], starts[f])
    return reads, openings, inputs


def analyse(table):
    differential, threshold, starts, ends = frame_windows(table, COLUMNS, FRAMES, FrameError)
    reads, openings, inputs = slot_reads(table, differential, threshold, starts, ends, FrameError)

    # judged slots start from the opposite full scale
    for k in range(CHANNELS):
        miss = abs(openings[JUDGED, k] + inputs[JUDGED, k])
        if miss > OPENING_TOLERANCE:
            raise FrameError(
                f"channel {k + 1}'s judged slot opened {miss * 1e3:.2f} mV away from the opposite full scale"
            )

    # each reference slot is the judged one held open 400 ns longer
    lengths = slot_lengths(table, threshold, starts, ends, FrameError)
    for channel, frame in EXTENDED.items():
        extra = lengths[frame, channel - 1] - lengths[JUDGED, channel - 1]
        if abs(extra - EXTENSION) > EXTENSION_TOLERANCE:
            raise FrameError(
                f"channel {channel}'s reference slot lasted {extra * 1e9:.1f} ns longer than its judged slot, "
                f"not {EXTENSION * 1e9:.0f} ns"
            )

    figures = {"static_err_mv": float(np.max(np.abs(reads[DISTINCT] - inputs[DISTINCT]))) * 1e3}
    for channel, frame in EXTENDED.items():
        error = abs(reads[JUDGED, channel - 1] - reads[frame, channel - 1])
        figures[f"err_ch{channel}_uv"] = error * 1e6

    power = table["vsupply"] * table["isupply"]
    figures["power_mw"] = average(table["time"], power, starts[JUDGED], starts[JUDGED] + FRAME_PERIOD) * 1e3
    figures["ch1_history_uv"] = abs(reads[FIRST_ALTERNATING, 0] - reads[JUDGED, 0]) * 1e6
    return figures, reads, inputs


def report(argv, name, analyse, error):
    """Analyse the bench's table (the argument, or NAME.dat in $SIGNOFF_DIR) and print its figures."""
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.dat")

    try:
        figures, reads, inputs = analyse(load_table(path))
    except (error, WaveformError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1

    for f in range(len(reads)):
        cells = " ".join(f"{reads[f, k] * 1e3:9.3f}/{inputs[f, k] * 1e3:8.2f}" for k in range(CHANNELS))
        print(f"* frame {f + 1} read/input mV: {cells}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    return report(argv, "frame", analyse, FrameError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
