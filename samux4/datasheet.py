"""Writes doc/datasheet.md and its plots from a whole sign-off run and its model runs"""

import argparse
import csv
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from samux4 import frame, model, modes  # noqa: E402
from samux4.model import ModelError  # noqa: E402
from samux4.model_bench import build_slice  # noqa: E402
from samux4.waveform import WaveformError, crossings, load_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
LAYOUT = ROOT / "build" / "layout" / "sha.gds"
CONFIGURATIONS = ("samux4", "sha")
TYPICAL = "tt"
FRAME_CORNER = "ss_hot"
TAPER_CORNER = "ss_hot"
NOISE_CORNER = "ff_hot"
CHANNELS = (1, 2, 3, 4)
COMPARED = (1, 4)
COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
DPI = 100
SETTLING_LIMIT = 250e-6
MODEL_POINTS = 40
FRAME_CYCLES = 100

# What each bench simulates. The sha runs from its extracted layout wherever a
# bench instances it. Stability and noise break the loop in the bench copy of
# the hold network.
SOURCE = {
    "frame": "extracted",
    "overrange": "extracted",
    "droop": "extracted",
    "mismatch": "extracted",
    "startup": "extracted",
    "taper": "extracted",
    "mux": "extracted",
    "slice": "extracted",
    "model": "model, its transistor runs extracted",
    "noise": "schematic copy",
    "stability": "schematic copy",
    "pad": "schematic",
    "bank": "schematic",
    "ota_op": "schematic",
    "phases": "schematic",
    "seq_tb": "RTL, phase_gen schematic",
    "seq_flow": "RTL through the flow",
}

# Conditions in fuller words than the limits file's. That file stays equal to
# the locked limits, so the datasheet's wording is kept here instead.
CONDITIONS = {
    "pad_leakage": "largest input current of one pad cell, without the SHA's input switch behind it, over inputs "
                   "from 0 V to the supply, schematic",
}

PORTS = [
    ("in1p, in1n ... in4p, in4n", "analog in", "channel inputs, 0.55 to 1.05 V a side"),
    ("outp, outn", "analog out", "to the converter's 1 pF a side sampling capacitors"),
    ("vcm", "analog in", "0.80 V common-mode reference"),
    ("iref", "analog in", "bias reference current into the pin"),
    ("trk", "digital in", "high in track, low in hold"),
    ("sel1 ... sel4", "digital in", "mux slot enables, at most one high"),
    ("on1 ... on4", "digital in", "bias of channel k on, k2 units of the bank"),
    ("first1 ... first4", "digital in", "with on k, channel k also takes the bank's boost group (k1 in all)"),
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
]

SEQUENCER_PORTS = [
    ("clk", "in", "100 MHz clock"),
    ("rst_n", "in", "asynchronous assert, synchronous release"),
    ("convert", "in", "synchronous to clk, a rising edge starts a hold"),
    ("standby", "in", "synchronous, taken at every idle edge (not busy and no convert accepted there)"),
    ("channels[3:0]", "in", "the channels to read, taken like standby (0000 counts as standby)"),
    ("trk, sel[3:0]", "out", "to samux4"),
    ("on[3:0], first[3:0]", "out", "to samux4's on1 to on4 and first1 to first4, first marking the lowest "
                                   "channel on"),
    ("ready", "out", "low for 250 cycles after reset, in standby, and for 100 cycles after on or first changes"),
    ("busy", "out", "high from the convert edge to the end of the last slot"),
    ("overrun", "out", "sticky until reset, set by a convert edge that comes while busy, while ready is low or "
                       "less than 100 cycles after the last accepted one"),
]

ABSOLUTE_MAXIMUM = [
    ("input pin, each", "from vdd - 1.95 V to 1.95 V",
     "keeps every input switch within 1.95 V, the top of the kit's stated range for its 1.8 V devices, which "
     "leaves 0.33 V beyond the rails at 1.62 V and none at 1.98 V"),
    ("current into or out of an input pin", "1 mA",
     "the clamps carried up to 0.71 mA with the pin 1 V beyond a rail through 500 Ohm (pad bench at ea75b00), "
     "and are sized for 50 mA of ESD current (design note on the pad clamp size)"),
    ("supply", "1.98 V", "the specification's range"),
]

# The bank as it was before the corners carried iref, from the whole sign-off then
BEFORE = {"k1": 10, "k2": 6, "power_mw": 1.80, "taper_pct": 70.7, "run": "`make signoff` at 2df9def"}

# The co-simulation stops 40 cycles into the frame with channels 2 and 3.
PAIR_CYCLES = 38

TIMING_SIGNALS = ["clk", "convert", "busy", "trk", "sel1", "sel2", "sel3", "sel4",
                  "p1p", "p1", "p2", "en1", "en2", "en3", "en4"]


class DatasheetError(Exception):
    pass


# Reading the run

def read_text(path, hint=""):
    try:
        return Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing" + (f": {hint}" if hint else "")) from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def run_name(runs):
    text = read_text(runs / "commit.txt", "run `make signoff` first").strip()
    match = re.fullmatch(r"commit\s+(\S+)", text)
    if not match:
        raise DatasheetError(f"{runs / 'commit.txt'} does not name a commit")
    return match.group(1)


@dataclass
class Value:
    where: str
    value: float

    @property
    def corner(self):
        return self.where.split(",")[0].split()[0]


def read_values(runs, configuration):
    path = runs / configuration / "spec" / "values.csv"
    lines = read_text(path, "run `make signoff` first").splitlines()
    table = csv.DictReader(lines)
    missing = {"row", "where", "value"} - set(table.fieldnames or [])
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(sorted(missing))}")
    values = {}
    for number, line in enumerate(table, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}, line {number}: {line['value']!r} is not a number") from None
        values.setdefault(line["row"], []).append(Value(line["where"], value))
    return values


def read_configuration(configuration):
    """Rows of a configuration, its limits file's first, and the corners of its limits file"""
    path = ROOT / "signoff" / f"{configuration}.toml"
    own = read_toml(path)
    if "include" not in own:
        raise DatasheetError(f"{path} includes no limits file")
    limits = read_toml(ROOT / own["include"])
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if TYPICAL not in corners:
        raise DatasheetError(f"{own['include']} has no corner {TYPICAL}")
    return limits.get("spec", []) + own.get("spec", []), corners


def read_pending():
    path = ROOT / "signoff" / "pending"
    pending = set()
    for line in read_text(path).splitlines():
        match = re.match(r"(\w+):spec:(\w+)", line)
        if match:
            pending.add((match.group(1), match.group(2)))
    return pending


def figures_in(path, names):
    """Figures printed as 'name = number' in a log, each exactly once"""
    text = read_text(path)
    found = {}
    for name in names:
        numbers = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(numbers) != 1:
            raise DatasheetError(f"{path} prints {name} {len(numbers)} times, not once")
        found[name] = float(numbers[0])
    return found


def optional_figure(path, name):
    if not Path(path).exists():
        return None
    numbers = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", read_text(path), re.M)
    return float(numbers[-1]) if numbers else None


def read_table(path, columns):
    if not Path(path).exists():
        raise DatasheetError(f"{path} is missing")
    try:
        table = load_table(path)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in columns if name not in table]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    return table


class ModelRun:
    """One corner's model.json, whose missing fields are named in plain words"""

    def __init__(self, runs, corner):
        self.path = runs / "samux4" / "spec" / "model" / corner / "model.json"
        try:
            self.data = json.loads(read_text(self.path, f"the run has no model at {corner}"))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.path}: {error}") from None
        self.corner = corner

    def get(self, *keys):
        value = self.data
        for key in keys:
            try:
                value = value[key]
            except (KeyError, IndexError, TypeError):
                raise DatasheetError(f"{self.path} has no {'/'.join(str(k) for k in keys)}") from None
        return value

    def ratio(self, channel):
        return float(self.get("design_ratio", str(channel)))

    def design(self, channel):
        """Slice and OTA of a channel at its design ratio, rebuilt as the model bench built them"""
        output = "1" if channel == 1 else "4"
        fields = self.get("ota", output, f"{self.ratio(channel):g}")
        try:
            ota = model.Ota(**fields)
            slice_ = build_slice(self.get("slice"), ota, self.get("mux"), self.get("wires"))
        except (TypeError, KeyError) as error:
            raise DatasheetError(f"{self.path}: the OTA or slice of channel {channel} is incomplete "
                                 f"({error})") from None
        return slice_, ota

    def window(self, channel):
        fields = self.get("windows", str(channel))
        try:
            return model.Window(**fields)
        except TypeError as error:
            raise DatasheetError(f"{self.path}: the window of channel {channel} is incomplete ({error})") from None


# Rows

def figure(value):
    if value == 0 or 0.1 <= abs(value) < 1e4:
        return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"
    return f"{value:.3g}"


def escape(text):
    return text.replace("|", "\\|")


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}"
    if "max" in row:
        return f"at most {row['max']}"
    return f"at least {row['min']}"


def within(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def judged_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if row.get("samples"):
        return [TYPICAL]
    return list(corners)


def conditions(row):
    words = []
    for name, value in row.get("at", {}).items():
        if name == "temp":
            words.append(f"{value} C")
        elif name == "vdd":
            words.append(f"{value} V")
        else:
            words.append(f"{name} = {value}")
    text = CONDITIONS.get(row.get("name"), row.get("about", ""))
    if words:
        text += f" (at {' and '.join(words)} at every corner)"
    return text


def judged_text(row, judged, corners):
    text = "every corner" if judged == list(corners) else ", ".join(judged)
    if row.get("samples"):
        text += f", {row['samples']} samples"
    return text


def extremes(row, values):
    """Cells of the least and the greatest figure, with the statistic or sample they are"""
    numbers = [v.value for v in values]
    least, greatest = figure(min(numbers)), figure(max(numbers))
    statistic = row.get("statistic", "worst")
    if statistic == "3sigma":
        return f"{least} (mean - 3 sigma)", f"{greatest} (mean + 3 sigma)"
    if statistic != "worst":
        return f"{least} ({statistic})", f"{greatest} ({statistic})"
    if row.get("samples"):
        worst_is_high = "max" in row
        low = "worst" if not worst_is_high else "best"
        high = "worst" if worst_is_high else "best"
        return f"{least} ({low} of {len(numbers)})", f"{greatest} ({high} of {len(numbers)})"
    return least, greatest


def row_line(configuration, row, values, corners, pending, run):
    name = row["name"]
    bench = row["figure"].split(".")[0]
    judged = judged_corners(row, corners)
    found = values.get(name, [])
    by_corner = {corner: [v for v in found if v.corner == corner] for corner in judged}
    absent = [corner for corner, at_corner in by_corner.items() if not at_corner]
    is_pending = (configuration, name) in pending
    if absent and not is_pending:
        raise DatasheetError(f"the {configuration} run has no figure for row {name} at {', '.join(absent)}")

    if absent:
        least = typical = greatest = "no figure in the run"
        status = "not met, pending"
    else:
        every = [v for at_corner in by_corner.values() for v in at_corner]
        least, greatest = extremes(row, every)
        if TYPICAL in by_corner:
            low, high = extremes(row, by_corner[TYPICAL])
            typical = high if "max" in row else low
            if row.get("statistic") == "3sigma":
                typical = f"{low} to {high}"
        else:
            typical = f"not judged at {TYPICAL}"
        met = all(within(row, v.value) for v in every)
        status = "met" if met else "not met"
        if is_pending:
            status += ", pending"
        if row.get("out_of_reach"):
            status += f", out of reach after {len(row['out_of_reach'])} attempts"
    label = name + " (stretch)" * bool(row.get("stretch"))
    cells = [label, escape(conditions(row)), judged_text(row, judged, corners), least, typical, greatest,
             limit_text(row), row.get("unit", "") or "count", SOURCE.get(bench, "schematic"), f"{bench} at {run}",
             status]
    return "| " + " | ".join(cells) + " |"


def results_table(configuration, rows, values, corners, pending, run):
    lines = ["| row | conditions | judged at | min | typ (tt) | max | limit | unit | source | run | status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [row_line(configuration, row, values, corners, pending, run) for row in rows]
    return lines


def corner_table(corners):
    lines = ["| corner | process | supply | temperature | R and C | iref |", "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        rc = corner.get("res", "typical")
        iref = corner.get("params", {}).get("iref")
        if iref is None:
            raise DatasheetError(f"corner {name} gives no iref")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {rc} | "
                     f"{iref * 1e6:g} uA |")
    return lines


# Timing from the co-simulation

@dataclass
class Timing:
    table: dict
    threshold: float
    zero: float       # the clock edge that samples convert
    period: float
    end: float        # the clock edge of the next accepted convert
    pair: float       # the clock edge that samples the convert of the frame with channels 2 and 3


def read_timing(runs):
    path = runs / "samux4" / "spec" / "seq_tb" / TYPICAL / "timing.dat"
    table = read_table(path, ["time"] + TIMING_SIGNALS)
    time = table["time"]
    threshold = 0.5 * float(np.max(table["clk"]))
    clock = crossings(time, table["clk"], threshold, +1)
    busy = crossings(time, table["busy"], threshold, +1)
    if len(clock) < 3 or len(busy) < 2:
        raise DatasheetError(f"{path} holds no whole frame (busy rises {len(busy)} times)")
    period = float(np.median(np.diff(clock)))

    def edge_before(instant):
        earlier = clock[clock <= instant]
        if not len(earlier):
            raise DatasheetError(f"{path}: busy rises before the first clock edge")
        return float(earlier[-1])

    zero, end = edge_before(busy[0]), edge_before(busy[1])
    if abs((end - zero) / period - FRAME_CYCLES) > 0.5:
        raise DatasheetError(f"{path}: the second frame starts {(end - zero) / period:.1f} cycles after the first, "
                             f"not {FRAME_CYCLES}")

    # the last frame reads channels 2 and 3 alone
    pair = edge_before(busy[-1])
    window = (time >= pair) & (time < pair + PAIR_CYCLES * period)
    read = [name for name in ("sel1", "sel2", "sel3", "sel4") if np.max(table[name][window]) > threshold]
    if read != ["sel2", "sel3"]:
        raise DatasheetError(f"{path}: the last frame reads {', '.join(read) or 'nothing'}, not sel2 and sel3")
    return Timing(table, threshold, zero, period, end, pair)


def timing_lines(timing, zero=None, cycles=FRAME_CYCLES):
    """Each signal's edges in a frame, from 1.5 cycles before the edge that samples its convert"""
    time = timing.table["time"]
    zero = timing.zero if zero is None else zero
    start = zero - 1.5 * timing.period
    stop = zero + (cycles - 1.5) * timing.period
    lines = ["| signal | rises (ns) | falls (ns) |", "|---|---|---|"]
    for name in TIMING_SIGNALS[1:]:
        cells = []
        for direction in (+1, -1):
            edges = crossings(time, timing.table[name], timing.threshold, direction)
            edges = edges[(edges >= start) & (edges < stop)]
            cells.append(", ".join(f"{(t - zero) * 1e9:.2f}" for t in edges) or "stays")
        lines.append(f"| {name} | {cells[0]} | {cells[1]} |")
    return lines


# Frame bench at one corner

@dataclass
class Frame:
    time: np.ndarray
    load: np.ndarray
    enables: list
    start: float
    end: float
    slots: list       # (rise, fall) of each channel's enable in the judged frame
    references: list  # each channel's read in its extended frame
    reads: list


def read_frame(runs, corner):
    path = runs / "samux4" / "spec" / "frame" / corner / "frame.dat"
    table = read_table(path, ["time"] + frame.COLUMNS)
    try:
        load, threshold, starts, ends = frame.frame_windows(table, frame.COLUMNS, frame.FRAMES, frame.FrameError)
        reads, _, _ = frame.slot_reads(table, load, threshold, starts, ends, frame.FrameError)
    except (frame.FrameError, WaveformError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    slots = []
    for channel in CHANNELS:
        pairs = frame.slot_edges(table["time"], table[f"en{channel}"], threshold, starts, ends)
        slots.append(pairs[frame.JUDGED])
    references = [reads[frame.EXTENDED[channel], channel - 1] for channel in CHANNELS]
    return Frame(table["time"], load, [table[f"en{channel}"] for channel in CHANNELS],
                 starts[frame.JUDGED], ends[frame.JUDGED], slots, references, list(reads[frame.JUDGED]))


def transistor_settling(record, channel):
    """The judged slot's load against its extended read, from the enable's rise to the read"""
    rise, fall = record.slots[channel - 1]
    inside = (record.time >= rise) & (record.time <= fall + frame.READ_DELAY)
    error = record.load[inside] - record.references[channel - 1]
    read = record.reads[channel - 1] - record.references[channel - 1]
    return record.time[inside] - rise, error, fall + frame.READ_DELAY - rise, read


def model_settling(run):
    """The model's load error against time from each enable's rise, and its read

    Channels 2 to 4 share a slice, an OTA and a connect edge, so their curve is
    found once and cut at each channel's own disconnect.
    """
    def group(channel):
        return (1 if channel == 1 else 4, run.window(channel).connect)

    curves = {}
    found = {}
    droop = float(run.get("droop_uv")) * 1e-6
    for channel in CHANNELS:
        slice_, ota = run.design(channel)
        window = run.window(channel)
        key = group(channel)
        if key not in found:
            last = max(run.window(c).disconnect for c in CHANNELS if group(c) == key)
            start = model.start_errors(slice_, channel)
            times = window.connect + np.geomspace(0.2e-9, last - window.connect, MODEL_POINTS)
            errors = [model.settle(slice_, ota, start, model.Window(window.connect, t), samples=50)[0][1] - droop
                      for t in times]
            found[key] = (times - window.connect, np.array(errors))
        times, errors = found[key]
        length = window.disconnect - window.connect
        keep = times <= length
        read = float(run.get("parts", str(channel), "read"))
        curves[channel] = (np.append(times[keep], length), np.append(errors[keep], read), length, read)
    return curves


# Plots

def footnote(figure_, text):
    width = int(figure_.get_figwidth() * 17)
    figure_.text(0.01, 0.005, textwrap.fill(text, width), fontsize=7, color="dimgrey", ha="left", va="bottom")


def save(figure_, path):
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)


def stacked(axis, timing, names, start, stop, labels):
    time = timing.table["time"]
    inside = (time >= start) & (time <= stop)
    supply = 2 * timing.threshold
    for index, name in enumerate(names):
        offset = len(names) - 1 - index
        axis.plot((time[inside] - timing.zero) * 1e9, offset + 0.75 * timing.table[name][inside] / supply,
                  color="black" if name == "clk" else COLORS[index % len(COLORS)], linewidth=0.8)
    axis.set_yticks(range(len(names)))
    axis.set_yticklabels(reversed(names) if labels else [], fontsize=7)
    axis.set_ylim(-0.3, len(names))
    axis.set_xlim((start - timing.zero) * 1e9, (stop - timing.zero) * 1e9)
    axis.tick_params(axis="x", labelsize=7)
    axis.grid(True, axis="x", linewidth=0.3)


def plot_timing(timing, run, path):
    figure_ = plt.figure(figsize=(9, 7.6))
    grid = figure_.add_gridspec(2, 3, height_ratios=[1.25, 1], hspace=0.35, wspace=0.08,
                                left=0.08, right=0.98, top=0.94, bottom=0.1)
    whole = figure_.add_subplot(grid[0, :])
    stacked(whole, timing, TIMING_SIGNALS, timing.zero - 3 * timing.period, timing.end + 3 * timing.period, True)
    whole.set_title("One frame of seq (RTL in Icarus) driving phase_gen's transistors (schematic), tt", fontsize=9)
    whole.set_xlabel("time from the clock edge that samples convert (ns)", fontsize=8)

    time = timing.table["time"]
    threshold = timing.threshold
    hold = crossings(time, timing.table["trk"], threshold, -1)
    slot_end = crossings(time, timing.table["sel1"], threshold, -1)
    track = crossings(time, timing.table["trk"], threshold, +1)
    zooms = []
    for title, edges in (("hold starts", hold), ("slot 1 ends", slot_end), ("track starts", track)):
        after = edges[edges >= timing.zero]
        if not len(after):
            raise DatasheetError(f"the timing table has no edge where {title}")
        zooms.append((title, after[0]))
    names = ["trk", "sel1", "sel2", "sel4", "p1p", "p1", "p2", "en1", "en2", "en4"]
    for column, (title, center) in enumerate(zooms):
        axis = figure_.add_subplot(grid[1, column])
        stacked(axis, timing, names, center - 1e-9, center + 5e-9, column == 0)
        axis.set_title(f"where {title}", fontsize=8)
        axis.set_xlabel("time (ns)", fontsize=8)
    footnote(figure_, f"Run {run}: seq_tb co-simulation at tt (d_cosim), traces at 0.75 of the supply, "
                      "edges taken at half the supply.")
    save(figure_, path)


def plot_modes(runs, run, corner, path):
    table = read_table(runs / "samux4" / "spec" / "modes" / corner / "modes.dat", ["time"] + modes.COLUMNS)
    time = table["time"] * 1e6
    threshold = 0.5 * float(np.median(table["vsupply"]))
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True, height_ratios=[1, 1.6])
    names = ["ready", "busy", "on1", "on2", "on3", "on4", "first1", "first2"]
    for index, name in enumerate(names):
        offset = len(names) - 1 - index
        top.plot(time, offset + 0.75 * table[name] / (2 * threshold), linewidth=0.8,
                 color=COLORS[index % len(COLORS)])
    top.set_yticks(range(len(names)))
    top.set_yticklabels(reversed(names), fontsize=7)
    top.set_title(f"Four-channel frame, standby with channels 2 and 3 written, wake-up, judged and reference "
                  f"frames, {corner}", fontsize=9)
    bottom.plot(time, (table["outp"] - table["outn"]) * 1e3, color="black", linewidth=0.8)
    bottom.set_ylabel("load, differential (mV)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    footnote(figure_, f"Run {run}: modes bench at {corner}, whole circuit on transistors, slice extracted.")
    save(figure_, path)


def plot_frame(record, run, corner, path):
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True, height_ratios=[2.2, 1])
    inside = (record.time >= record.start - 20e-9) & (record.time <= record.end)
    time = (record.time[inside] - record.start) * 1e9
    top.plot(time, record.load[inside], color="black", linewidth=0.9, label="load, outp - outn")
    reads = [((fall - record.start) * 1e9 + frame.READ_DELAY * 1e9, read)
             for (_, fall), read in zip(record.slots, record.reads)]
    top.plot(*zip(*reads), "o", color="tab:red", markersize=4, label="reads, 2 ns after each enable falls")
    for channel, (rise, fall) in enumerate(record.slots, 1):
        top.axvspan((rise - record.start) * 1e9, (fall - record.start) * 1e9, color=COLORS[channel - 1], alpha=0.12)
        top.text(((rise + fall) / 2 - record.start) * 1e9, 0.58, f"slot {channel}", ha="center", fontsize=8)
    top.set_ylabel("differential load (V)", fontsize=8)
    top.set_ylim(-0.7, 0.7)
    top.legend(fontsize=7, loc="center right")
    top.grid(True, linewidth=0.3)
    top.set_title(f"Judged frame at {corner}, extracted slice, alternating full-scale inputs", fontsize=9)
    for channel, enable in enumerate(record.enables, 1):
        offset = 4 - channel
        bottom.plot(time, offset + 0.75 * enable[inside] / np.max(enable), color=COLORS[channel - 1], linewidth=0.9)
    bottom.set_yticks(range(4))
    bottom.set_yticklabels([f"en{k}" for k in (4, 3, 2, 1)], fontsize=8)
    bottom.set_xlabel("time from busy's rise (ns)", fontsize=8)
    bottom.grid(True, axis="x", linewidth=0.3)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure_, f"Run {run}: frame bench at {corner}, the slice extracted, other blocks schematic.")
    save(figure_, path)


def plot_settling(record, curves, run, corner, path):
    figure_, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for channel, axis in zip(CHANNELS, axes.flat):
        times, errors, read_time, read = transistor_settling(record, channel)
        axis.semilogy(times * 1e9, np.abs(errors) * 1e6, color=COLORS[channel - 1], linewidth=0.9,
                      label="transistors (extracted)")
        axis.semilogy([read_time * 1e9], [abs(read) * 1e6], "o", color=COLORS[channel - 1], markersize=4,
                      label=f"transistors' read {abs(read) * 1e6:.1f} uV")
        model_times, model_errors, model_time, model_read = curves[channel]
        axis.semilogy(model_times * 1e9, np.abs(model_errors) * 1e6, "--", color="black", linewidth=0.9,
                      label="model")
        axis.semilogy([model_time * 1e9], [abs(model_read) * 1e6], "s", color="black", markersize=4,
                      fillstyle="none", label=f"model's read {abs(model_read) * 1e6:.1f} uV")
        axis.axhline(SETTLING_LIMIT * 1e6, color="red", linewidth=0.8, label="limit 250 uV")
        axis.set_title(f"channel {channel}", fontsize=9)
        axis.set_ylim(1, 2e6)
        axis.grid(True, which="major", linewidth=0.3)
        axis.legend(fontsize=6.5, loc="upper right")
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("time from the enable's rise (ns)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("|load - settled read| (uV)", fontsize=8)
    figure_.suptitle(f"Settling of each slot at {corner}: frame bench on transistors and the error model", fontsize=9)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure_, f"Run {run}: transistors from the frame bench (slice extracted), against each channel's slot "
                      "extended by 400 ns; model from the model bench's block runs at the same corner.")
    save(figure_, path)


def plot_bias(runs_by_corner, run, path):
    figure_, axes = plt.subplots(1, 2, figsize=(8, 4.4), sharey=True)
    for channel, axis in zip(COMPARED, axes):
        for corner, color in zip(runs_by_corner, COLORS):
            data = runs_by_corner[corner]
            errors = data.get("errors_by_ratio", str(channel))
            ratios = sorted(float(r) for r in errors)
            axis.semilogy(ratios, [errors[f"{r:g}"] * 1e6 for r in ratios], color=color, linewidth=0.9,
                          label=f"model, {corner}")
            points = data.get("comparison", str(channel))
            ratios = sorted(float(r) for r in points)
            axis.semilogy(ratios, [points[f"{r:g}"]["transistors"] * 1e6 for r in ratios], "o", color=color,
                          markersize=4, label=f"transistors, {corner}")
        axis.axhline(model.SETTLING_HALF_LIMIT * 1e6, color="red", linestyle="--", linewidth=0.8,
                     label="model row, 125 uV")
        axis.set_xlabel(f"mirror ratio of channel {channel} (x iref)", fontsize=8)
        axis.set_title(f"channel {channel}", fontsize=9)
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("settling error at the read (uV)", fontsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure_.legend(handles, labels, fontsize=7, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 0.05))
    figure_.suptitle("Settling against bias: error model and the model bench's transistor runs", fontsize=9)
    figure_.tight_layout(rect=(0, 0.2, 1, 1))
    footnote(figure_, f"Run {run}: model bench at every corner, its transistor runs on the extracted slice.")
    save(figure_, path)


def plot_noise(data, run, corner, path):
    names = list(data.get("noise", "blocks_uv")) + ["sampled 2kT/Cs", "total"]
    values = list(data.get("noise", "blocks_uv").values()) + [data.get("noise", "sampled_uv"),
                                                                data.get("noise", "total_uv")]
    figure_, axis = plt.subplots(figsize=(6, 3.3))
    bars = axis.barh(names, values, color=["tab:blue"] * (len(names) - 1) + ["tab:red"])
    axis.bar_label(bars, labels=[f"{v:.1f}" for v in values], fontsize=7, padding=2)
    axis.axvline(150, color="red", linewidth=0.8, label="limit 150 uV rms")
    axis.set_xlabel("noise at the load (uV rms)", fontsize=8)
    axis.set_title(f"Noise by block at {corner}, 85 C: .noise in hold plus 2kT/Cs", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.invert_yaxis()
    axis.tick_params(labelsize=8)
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    footnote(figure_, f"Run {run}: model bench's noise run (bench copy of the hold network), Cs extracted.")
    save(figure_, path)


# Electrical characteristics

def pin_lines(runs, corners, values):
    lines = ["| corner | pin capacitance | pad cell leakage at the corner | pad cell leakage at 85 C and 1.98 V |",
             "|---|---|---|---|"]
    leakage = values.get("pad_leakage", [])
    for corner in corners:
        log = runs / "samux4" / "spec" / "pad" / corner / "run.log"
        found = figures_in(log, ["cpin_ff", "leak_na"])
        hot = [v.value for v in leakage if v.corner == corner and "temp=" in v.where]
        if not hot:
            raise DatasheetError(f"the samux4 run has no pad_leakage at {corner}")
        lines.append(f"| {corner} | {found['cpin_ff']:.0f} fF | {figure(found['leak_na'])} nA | "
                     f"{figure(max(hot))} nA |")
    return lines


def mux_lines(runs, models):
    bench = {corner: optional_figure(runs / "samux4" / "spec" / "mux" / corner / "run.log", "ron_max_ohm")
             for corner in models}
    shown = any(value is not None for value in bench.values())
    lines = ["| corner | at 1.05 V (top of the swing) | at 0.55 V (bottom) |"
             + " largest over the swing, mux bench |" * shown,
             "|---|---|---|" + "---|" * shown]
    for corner, data in models.items():
        line = (f"| {corner} | {data.get('mux', 'resistance_top'):.0f} Ohm | "
                f"{data.get('mux', 'resistance_bottom'):.0f} Ohm |")
        if shown:
            line += f" {bench[corner]:.0f} Ohm |" if bench[corner] is not None else " not printed |"
        lines.append(line)
    return lines, shown


def power_lines(runs, corners):
    lines = ["| corner | supply | power |", "|---|---|---|"]
    for name, corner in corners.items():
        found = figures_in(runs / "samux4" / "spec" / "frame" / name / "post.log", ["power_mw"])
        lines.append(f"| {name} | {corner['vdd']:g} V | {found['power_mw']:.2f} mW |")
    return lines


def standby_lines(runs, corners, values):
    lines = ["| corner | iref | standby power | bank start | bank wake-up | gate line move |",
             "|---|---|---|---|---|---|"]
    for name, corner in corners.items():
        standby = single(values, "standby_power", name)
        bank = figures_in(runs / "samux4" / "spec" / "bank" / name / "run.log",
                          ["start_us", "wake_us", "gate_move_mv"])
        lines.append(f"| {name} | {corner['params']['iref'] * 1e6:g} uA | {standby:.1f} uW | "
                     f"{bank['start_us']:.2f} us | {bank['wake_us']:.2f} us | {bank['gate_move_mv']:.0f} mV |")
    return lines


def wake_lines(runs, values):
    lines = ["| corner | ready after standby ends | channel 2 settling | channel 3 settling | worst static error |",
             "|---|---|---|---|---|"]
    for value in values.get("wake_function", []):
        corner = value.corner
        wake = figures_in(runs / "samux4" / "spec" / "modes" / corner / "post.log", ["wake_ns"])
        lines.append(f"| {corner} | {wake['wake_ns']:.0f} ns | {figure(single(values, 'wake_settling_ch2', corner))} uV | "
                     f"{figure(single(values, 'wake_settling_ch3', corner))} uV | {value.value:.2f} mV |")
    if len(lines) == 2:
        raise DatasheetError("the run has no wake_function row")
    return lines


def channel_power_lines(runs, values):
    four = figures_in(runs / "samux4" / "spec" / "channels" / TYPICAL / "run.log", ["power_4ch_mw"])["power_4ch_mw"]
    lines = ["| channels on | power in track at tt |", "|---|---|"]
    for count in (1, 2, 3):
        lines.append(f"| {count} | {single(values, f'power_{count}ch', TYPICAL):.2f} mW |")
    lines.append(f"| 4 | {four:.2f} mW |")
    return lines


def set_taper_lines(taper, design, iref):
    """Units on and the model's smallest ratios for each size of the channel set"""
    lines = ["| channels on | units on | bank output current | smallest ratio read first | smallest ratio read later |",
             "|---|---|---|---|---|"]
    for count in (1, 2, 3, 4):
        smallest = taper.get("smallest_by_set", str(count))
        units = design[1] + (count - 1) * design[2]
        later = "none read later" if count == 1 else (
            f"{smallest['later']:g}" if smallest["later"] is not None else "none up to the largest ratio run")
        first = f"{smallest['first']:g}" if smallest["first"] is not None else "none up to the largest ratio run"
        lines.append(f"| {count} | {units:g} | {units * iref:.0f} uA | {first} | {later} |")
    return lines


def slice_size():
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("python3 has no klayout module to read the slice's GDS") from None
    if not LAYOUT.exists():
        raise DatasheetError(f"{LAYOUT} is missing: run `make layout` first")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{LAYOUT} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def tree_commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("git cannot name the commit of the tree that holds the layout") from None
    return result.stdout.strip()


# Model tables

def model_lines(models):
    lines = ["| corner | feedback factor | Cs | self capacitance | load | OTA gm, channel 1 "
             "| OTA gm, channels 2 to 4 |",
             "|---|---|---|---|---|---|---|"]
    for corner, data in models.items():
        _, first_ota = data.design(1)
        other, other_ota = data.design(4)
        lines.append(f"| {corner} | {other.feedback_factor:.3f} | {other.sampling * 1e12:.2f} pF | "
                     f"{other.self_capacitance * 1e12:.2f} pF | {other.load * 1e12:.2f} pF | "
                     f"{first_ota.transconductance * 1e6:.0f} uA/V | {other_ota.transconductance * 1e6:.0f} uA/V |")
    return lines


def window_lines(models):
    lines = ["| corner | " + " | ".join(f"channel {c}" for c in CHANNELS) + " |", "|---" * (len(CHANNELS) + 1) + "|"]
    for corner, data in models.items():
        cells = [f"{data.window(c).connect * 1e9:.2f} to {data.window(c).disconnect * 1e9:.2f} ns" for c in CHANNELS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def comparison_lines(models):
    lines = ["| corner | channel | mirror ratio | model | transistors | difference |", "|---|---|---|---|---|---|"]
    for corner, data in models.items():
        for channel in COMPARED:
            points = data.get("comparison", str(channel))
            for ratio in sorted(points, key=float, reverse=True):
                point = points[ratio]
                try:
                    predicted, simulated = point["model"], point["transistors"]
                except (KeyError, TypeError):
                    raise DatasheetError(f"{data.path}: comparison {channel}/{ratio} is incomplete") from None
                design = " (design)" * (float(ratio) == data.ratio(channel))
                lines.append(f"| {corner} | {channel} | {float(ratio):g}{design} | {predicted * 1e6:.1f} uV | "
                             f"{simulated * 1e6:.1f} uV | {(predicted - simulated) * 1e6:+.1f} uV |")
    return lines


def agreement_lines(models):
    lines = ["| corner | " + " | ".join(f"channel {c}" for c in COMPARED) + " |", "|---" * (len(COMPARED) + 1) + "|"]
    for corner, data in models.items():
        lines.append(f"| {corner} | "
                     + " | ".join(f"{data.get('agreement', str(c)) * 1e6:.1f} uV" for c in COMPARED) + " |")
    return lines


def budget_lines(models):
    budget = model.BUDGET
    lines = ["| corner | channel | slewing time (ns) | slewing | linear | settling | kickback | droop | read |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| budget | every channel | no budget | within settling | within settling | "
             f"{budget['settling'] * 1e6:.0f} | {budget['kickback'] * 1e6:.0f} | {budget['droop'] * 1e6:.0f} | "
             f"{budget['read'] * 1e6:.0f} |"]
    for corner, data in models.items():
        for channel in CHANNELS:
            parts = {name: float(data.get("parts", str(channel), name))
                     for name in ("slewing_time", "slewing", "linear", "kickback", "droop", "read")}
            settling = parts["slewing"] + parts["linear"]
            cells = [f"{parts['slewing_time'] * 1e9:.1f}"]
            cells += [f"{parts[name] * 1e6:+.2f}" for name in ("slewing", "linear")]
            cells += [f"{settling * 1e6:+.2f}", f"{parts['kickback'] * 1e6:+.2f}", f"{parts['droop'] * 1e6:+.2f}",
                      f"{parts['read'] * 1e6:+.2f}"]
            lines.append(f"| {corner} | {channel} | " + " | ".join(cells) + " |")
    return lines


def over_budget(models):
    found = []
    for corner, data in models.items():
        for channel in CHANNELS:
            parts = {name: float(data.get("parts", str(channel), name))
                     for name in ("slewing", "linear", "kickback", "droop", "read")}
            shares = {"settling": parts["slewing"] + parts["linear"], "kickback": parts["kickback"],
                      "droop": parts["droop"], "read": parts["read"]}
            found += [f"{name} of channel {channel} at {corner}" for name, value in shares.items()
                      if abs(value) > model.BUDGET[name]]
    return found


def static_lines(models):
    lines = ["| corner | gain error, channel 1 | gain error, channels 2 to 4 | mux charge at the read |",
             "|---|---|---|---|"]
    for corner, data in models.items():
        lines.append(f"| {corner} | {data.get('gain_error_mv', '1'):.3f} mV | "
                     f"{data.get('gain_error_mv', '4'):.3f} mV | "
                     f"{data.get('mux_charge_mv'):+.3f} mV |")
    return lines


def inl_lines(models):
    lines = ["| corner | OTA, ch 1 | mux, ch 1 | sum, ch 1 | OTA, ch 2 to 4 | mux, ch 2 to 4 | sum, ch 2 to 4 "
             "| inl row |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, data in models.items():
        cells = [f"{float(data.get('inl_lsb', channel, part)):.3f}" for channel in ("1", "4")
                 for part in ("ota", "mux", "sum")]
        worst = max(float(data.get("inl_lsb", channel, "sum")) for channel in ("1", "4"))
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {worst:.3f} |")
    return lines


def noise_lines(models):
    lines = ["| corner | hold | sampled 2kT/Cs | total |", "|---|---|---|---|"]
    for corner, data in models.items():
        lines.append(f"| {corner} | {data.get('noise', 'hold_uv'):.1f} | {data.get('noise', 'sampled_uv'):.1f} | "
                     f"{data.get('noise', 'total_uv'):.1f} |")
    return lines


def smallest_lines(models):
    lines = ["| corner | channel 1 | channel 2 | channel 3 | channel 4 |", "|---|---|---|---|---|"]
    for corner, data in models.items():
        cells = []
        for channel in CHANNELS:
            ratio = data.get("smallest_ratio", str(channel))
            cells.append(f"{ratio:g}" if ratio is not None else "none up to the largest ratio run")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def single(values, name, corner):
    found = [v.value for v in values.get(name, []) if v.corner == corner]
    if len(found) != 1:
        raise DatasheetError(f"the samux4 run has {len(found)} figures for row {name} at {corner}, not one")
    return found[0]


# The document

def document(inputs):
    run = inputs["run"]
    corners = inputs["corners"]
    models = inputs["models"]
    values = inputs["values"]
    taper = models[TAPER_CORNER]
    design = {channel: taper.ratio(channel) for channel in CHANNELS}
    width, height = inputs["slice_size"]
    irefs = sorted(corner["params"]["iref"] * 1e6 for corner in corners.values())
    typical_iref = corners[TYPICAL]["params"]["iref"] * 1e6
    supplies = sorted(corner["vdd"] for corner in corners.values())
    temperatures = sorted(corner["temp"] for corner in corners.values())
    pending = sorted(name for configuration, name in inputs["pending"] if configuration == "samux4")
    smallest = {channel: taper.get("smallest_ratio", str(channel)) for channel in CHANNELS}
    over = over_budget(models)
    mux, bench_ron = inputs["mux"]
    layout_note = ("the same commit as the run" if inputs["tree"] == run
                   else f"the tree at {inputs['tree']}, while the figures come from the run at {run}")

    lines = [
        "# samux4 datasheet",
        "",
        "samux4 is a four-channel sampled analog multiplexer in SKY130 for a shared 12-bit converter. "
        "Four flip-around SHAs sample their differential inputs together on a convert, and a transmission-gate "
        "mux then hands each held value to the converter's 1 pF a side in its own 90 ns slot, one frame every "
        f"microsecond. A tapered bias bank gives channel 1 a mirror ratio of k1 = {design[1]:g} and channels 2 to 4 "
        f"a ratio of k2 = {design[2]:g} of the reference current iref, because channel 1 must flip around and drive "
        "the load within its slot while the others have flipped already.",
        "",
        f"Unless a table names another run, every figure here comes from the whole sign-off of both "
        f"configurations at commit {run} and from the model bench of that run. The file is written by "
        "`make datasheet` (samux4/datasheet.py), so the generator is edited rather than this file.",
        "",
        "## Ports",
        "",
        "| port | direction | meaning |",
        "|---|---|---|",
        *[f"| {a} | {b} | {c} |" for a, b, c in PORTS],
        "",
        "The slot sequencer seq (SystemVerilog) drives trk and sel1 to sel4 from a 100 MHz clock.",
        "",
        "| seq port | direction | meaning |",
        "|---|---|---|",
        *[f"| {a} | {b} | {c} |" for a, b, c in SEQUENCER_PORTS],
        "",
        "samux4's on and first inputs come from seq's outputs of the same names. In standby every on and first "
        "is low, which opens every switch of the bias bank and leaves the OTAs without bias.",
        "",
        "## Operating range",
        "",
        "| quantity | range |",
        "|---|---|",
        f"| supply | {supplies[0]:g} to {supplies[-1]:g} V |",
        f"| temperature | {temperatures[0]:g} to {temperatures[-1]:g} C |",
        "| input, each side | 0.55 to 1.05 V, 1 V peak-to-peak differential full scale |",
        "| vcm | 0.80 V |",
        f"| iref | {irefs[0]:g} to {irefs[-1]:g} uA ({typical_iref:g} uA nominal), as the sign-off corners set it |",
        "| converter load | 1 pF a side |",
        "| frame | 1 us or longer (100 cycles of the 100 MHz clock), four 90 ns slots |",
        "",
        "## Absolute maximum ratings",
        "",
        "| quantity | rating | basis |",
        "|---|---|---|",
        *[f"| {a} | {b} | {c} |" for a, b, c in ABSOLUTE_MAXIMUM],
        "",
        "Beyond these ratings, with a pin 1 V past a rail through 500 Ohm, the other channels still read within "
        "5 mV of their inputs (row overrange), but the input switches see more than the kit states for its "
        "1.8 V devices (row pad_overrange).",
        "",
        "## Timing",
        "",
        "seq counts clock cycles from the edge that samples a convert. With all four channels on, trk falls at "
        "cycle 0 and rises at cycle 40, and sel k+1 is high from cycle 10k to cycle 10k + 9. phase_gen turns trk into the switch phases p1p, p1 "
        "and p2 without overlap, and each slot enable en k is sel k and p2, so that a slot closes at its read "
        "instant, 90 + 100k ns after hold starts. The diagram and the table below come from the seq_tb bench at "
        "tt, in which seq runs in Icarus and drives phase_gen's transistors (schematic) through d_cosim. The "
        "bench gives a second convert 60 cycles into the frame, which comes while busy and is refused (it sets "
        "overrun), and the next accepted convert starts the next frame 100 cycles after the first.",
        "",
        "![timing of one frame](timing.png)",
        "",
        f"Edges of the first frame, in ns from the clock edge that samples convert, taken at half the supply "
        f"(seq_tb at {run}):",
        "",
        *timing_lines(inputs["timing"]),
        "",
        "With fewer channels on, the enabled channels take the slots in ascending order and trk rises after the "
        "last one, at cycle 10 N for N channels. The seq_tb bench ends with a frame of channels 2 and 3:",
        "",
        *timing_lines(inputs["timing"], inputs["timing"].pair, PAIR_CYCLES),
        "",
        "The converter should sample each read after its enable has fallen. The frame bench reads the load "
        "2 ns after the fall. The load voltage of the judged frame at the slowest corner shows each slot "
        "replacing the opposite full scale that the previous slot left.",
        "",
        f"![load through the judged frame at {FRAME_CORNER}](frame_load.png)",
        "",
        "## Results",
        "",
        "The corners carry their reference current, because an untrimmed reference built on a poly resistor "
        "follows the resistor corner. Every deck and command takes iref from the corner.",
        "",
        *corner_table(corners),
        "",
        f"Each row gives its least figure, its figure at tt and its greatest figure over the corners where it is "
        f"judged, in the row's unit, all from the run at {run}. Mismatch rows give the statistic that they judge, "
        "or their best and worst of the fixed-seed samples. The source column says what was simulated. Extracted "
        "means that the SHA runs from its extracted layout in every channel while pad, bias_bank, outmux and "
        "phase_gen run from their schematics. Schematic copy means the bench copy of the SHA's hold network "
        "(stability and noise break the loop there). Model means the error model fed by block runs at the same "
        "corner, and its transistor runs (channel 1's slot from p2 closing and channel 4's slot, at the design "
        "ratio and two lower ones) use the extracted slice. The noise row is an estimate from .noise plus 2kT/Cs, "
        "because ngspice has no periodic noise analysis.",
        "",
        *results_table("samux4", inputs["rows"]["samux4"], values, corners, inputs["pending"], run),
        "",
    ]
    if pending:
        lines += [f"Not met, and listed in signoff/pending with the attempts made: {', '.join(pending)}.", ""]
    for row in inputs["rows"]["samux4"]:
        if row.get("out_of_reach"):
            lines += [f"The row {row['name']} is out of reach. The attempts recorded with it are:", "",
                      *[f"- {attempt_title(record)} ({record})" for record in row["out_of_reach"]], ""]
    lines += [
        "The drawn slice has its own configuration (sha), which judges the slice alone on its extracted layout.",
        "",
        *results_table("sha", inputs["rows"]["sha"], inputs["slice_values"], inputs["slice_corners"],
                       inputs["pending"], run),
        "",
        "## Electrical characteristics",
        "",
        f"Input pins, from the pad bench (schematic) at {run}. The pin capacitance is taken at 1 MHz. The leakage "
        "columns are the pad cell alone, as the largest input current over inputs from 0 V to the supply. The "
        "SHA's input switch behind each pad adds its own leakage, so a pin draws more than its pad cell. With the "
        "pin near either rail, outside the input range, a pin can draw more than 2 nA.",
        "",
        *pin_lines(inputs["runs"], corners, values),
        "",
        "Mux on-resistance of one branch, each side, with its enable high and 1 uA through it. The ends of the "
        f"swing come from the model bench's mux run, and the largest over the swing"
        + (" from the mux bench's sweep" if bench_ron else "")
        + f", both on outmux's schematic at {run}.",
        "",
        *mux,
        "",
        f"Supply power, averaged over the judged 1 us frame of the frame bench (extracted slice, at {run}). Only "
        "the figure at tt is a row.",
        "",
        *power_lines(inputs["runs"], corners),
        "",
        "## Modes",
        "",
        "seq takes standby and the channel set at every edge between frames, and a convert accepted at the same "
        "edge wins, so a frame always runs with the set in force when it started. The lowest enabled channel is "
        "read first, flips in its own slot and gets the bank's boost group, k1 units in all, while every later "
        "channel gets its k2 units. When the boost moves, the old first falls one cycle before the new one "
        "rises, so two outputs are never joined. The bank's gate line (the iref node) never switches. Each "
        "group of units reaches its output through NMOS switches at its cascode drain, so standby leaves only "
        "the reference branch and two quarter-unit cascode-bias branches running.",
        "",
        "ready is low for 250 cycles (2.5 us) after reset, low in standby, and low for 100 cycles (1 us) after any "
        "change of on or first. A convert while ready is low is refused and sets overrun. The power-up count "
        "covers the bank's start from a supply ramp at the slowest corner, and the wake-up count covers the "
        "bank's and the OTAs' return after standby.",
        "",
        f"Standby power of the whole circuit (standby bench, reference current counted), and the bank's start "
        f"from a 200 ns supply ramp and its four-channel wake-up (bank bench, schematic), at {run}. The start and "
        "wake-up run until every output is within 1% of its settled current.",
        "",
        *standby_lines(inputs["runs"], corners, values),
        "",
        "The first frame after standby is judged by the modes bench. A four-channel frame leaves channel 4's "
        "value on the load, 1 us of standby follows, during which channels becomes 0110, and the convert comes "
        "at the first edge with ready high. Channel 2 is read first with the boost and channel 3 second, each "
        "against the same slot extended by 400 ns in the next frame. The bench runs at the slowest corner and "
        "the leakiest one, because each run costs minutes of a core and the frame bench covers tt and ss_cold "
        f"with the same circuit (whole circuit, slice extracted, at {run}).",
        "",
        *wake_lines(inputs["runs"], values),
        "",
        f"![first frame after standby at {FRAME_CORNER}](modes.png)",
        "",
        "Supply power with fewer channels on, in track with each count held after its wake-up (channels bench, "
        f"tt, at {run}). The four-channel frame's own power is in the power row.",
        "",
        *channel_power_lines(inputs["runs"], values),
        "",
        "## Model",
        "",
        "The model (samux4/model.py) splits each slot into slewing at the OTA's measured transfer curve, linear "
        "settling with its measured transconductance and fold pole, and the charge that the load shares with the "
        "SHA output when the enable closes (kickback). The feedback factor and the capacitances come from the "
        "extracted slice, and the mux resistance at the top and the bottom of the swing sits between each side "
        f"of the SHA and the converter. Every table in this section comes from the model bench of the run at {run}, "
        "whose block runs use the extracted slice. The model's parameters at the design ratios are:",
        "",
        *model_lines(models),
        "",
        "Each channel's window runs from the edge that starts its slot to the edge that ends it, from "
        "phase_gen's own edges in the model bench's transistor runs. Channel 1 starts when p2 closes and the load "
        "joins when en1 closes. Channels 2 to 4 start when their enable closes. The table gives when the load "
        "joins and when it leaves.",
        "",
        *window_lines(models),
        "",
        "The model is checked against channel 1's and channel 4's slots on transistors, at the design ratio and "
        "two lower ones. The row model_agreement judges channel 4.",
        "",
        *comparison_lines(models),
        "",
        "The largest difference of each channel at each corner:",
        "",
        *agreement_lines(models),
        "",
        "The settling budget splits the read's error into its parts, signed, in uV. Slewing and linear settling "
        "share the settling part, and the read is the sum of the parts against 250 uV. Linear settling is the "
        "flip of the SHA output with the load already beside it, and kickback is the charge that the load shares "
        "with the output when the enable closes, both as a linear OTA would settle them. Slewing is what the "
        "OTA's current limit adds, and the slewing time is how long its linear current would exceed its largest "
        "current. Droop is the held output's move over the reference's 400 ns, which shifts the reference.",
        "",
        *budget_lines(models),
        "",
    ]
    if over:
        lines += [f"Beyond their budget part, while the read stays within its own: {', '.join(over)}.", ""]
    lines += [
        "Gain error and the mux charge at the read are static errors. They move every read of a level by the "
        "same amount and are not part of the settling budget. The gain error is the largest over the swing, "
        "from the OTA's input against its output. The mux charge is the load's step from 1 ns before the enable "
        "falls to the read 2 ns after, in channel 4's slot at full scale on transistors.",
        "",
        *static_lines(models),
        "",
        "The INL at 12 bits comes from the OTA's gain error against the output swing and from the mux charge "
        "against the level, each from its end-point line, in LSB. The stretch row inl is the larger sum.",
        "",
        *inl_lines(models),
        "",
        "The model's noise estimate is taken at 85 C at every corner, in uV rms at the load. The noise row "
        "comes from the noise bench.",
        "",
        *noise_lines(models),
        "",
        f"The settling of each slot at {FRAME_CORNER} is drawn below for the frame bench's transistors and for "
        "the model. The transistors' error is the judged frame's load against the read of the same slot "
        "extended by 400 ns. Until the enable falls, the load still lacks the mux's charge step at the fall, "
        "which the read and its reference both carry, so the transistors' curve levels off near that step "
        "(row mux_charge) before it drops to the read. The model leaves the charge to the static errors.",
        "",
        f"![settling at {FRAME_CORNER}](settling_time.png)",
        "",
        f"![noise by block at {NOISE_CORNER}](noise_blocks.png)",
        "",
        "## Taper",
        "",
        f"The model gives, for each channel, the smallest mirror ratio that keeps its predicted settling within "
        f"125 uV. The bank is sized at {TAPER_CORNER} (ss, 1.62 V, 85 C, iref "
        f"{corners[TAPER_CORNER]['params']['iref'] * 1e6:g} uA), and the other corners are given for comparison.",
        "",
        *smallest_lines(models),
        "",
    ]
    lines.append(taper_sentence(design, smallest))
    lines.append("")
    lines += [
        f"A channel set of N channels reads its lowest channel first, in slot 1 with the boost, and the others in "
        f"slots 2 to N. So the model's search for slot k stands for the k-th read, and a smaller set needs no "
        f"more than the four-channel bank. Units on, the bank's output current at tt ({typical_iref:g} uA) and "
        f"the smallest ratios at {TAPER_CORNER} for each size:",
        "",
        *set_taper_lines(taper, design, typical_iref),
        "",
    ]
    power = single(values, "power", TYPICAL)
    saving = single(values, "taper_saving", TYPICAL)
    lines += [
        "| bank | power at tt | tapered bank and OTAs against every channel at k1 | run |",
        "|---|---|---|---|",
        f"| k1 = {BEFORE['k1']}, k2 = {BEFORE['k2']} | {BEFORE['power_mw']:.2f} mW | {BEFORE['taper_pct']} % | "
        f"{BEFORE['run']} |",
        f"| k1 = {design[1]:g}, k2 = {design[2]:g} | {power:.2f} mW | {figure(saving)} % | sign-off at {run} |",
        "",
        "![settling against bias](settling_bias.png)",
        "",
        "## Layout",
        "",
        f"The slice (OTA, CMFB, Cs array, Co and switches) is drawn by layout/sha.tcl in Magic. It measures "
        f"{width:.1f} um by {height:.1f} um, {width * height:,.0f} um2, the bounding box of the top cell of "
        f"build/layout/sha.gds from {layout_note}.",
        "",
        "![slice layout](sha_layout.png)",
        "",
    ]
    return "\n".join(lines)


def attempt_title(record):
    """The title line of an attempt's record, which out_of_reach names by its path"""
    title = read_text(ROOT / record).splitlines()[0]
    return escape(title.lstrip("# ").strip())


def taper_sentence(design, smallest):
    """How far each ratio of the bank stands above the model's smallest at the taper corner"""
    words = []
    for channel, name, who in ((1, "k1", "channel 1"), (4, "k2", "channels 2 to 4")):
        if smallest[channel] is None:
            words.append(f"{name} = {design[channel]:g} is below every ratio that the model finds enough for {who}")
        else:
            words.append(f"{name} = {design[channel]:g} stands {figure(design[channel] - smallest[channel])} above "
                         f"the smallest ratio of {who}")
    covered = all(smallest[c] is not None and design[c] - smallest[c] >= 1 for c in (1, 4))
    ending = ("so at least one unit is left for the bank's own ratio mismatch" if covered
              else "so an output without a spare unit keeps its room for the bank's own ratio mismatch inside "
                   "the model row's 125 uV, half of the specification's limit")
    return (f"At {TAPER_CORNER}, {words[0]}, and {words[1]}, {ending} (rows bank_mismatch_ch1 and "
            "bank_mismatch_ch4, and the design note on the smallest ratios after the model met the transistors).")


def gather(runs):
    if not runs.is_dir():
        raise DatasheetError(f"{runs} is not a folder of sign-off runs")
    inputs = {"runs": runs, "run": run_name(runs), "pending": read_pending()}
    rows = {}
    for configuration in CONFIGURATIONS:
        rows[configuration], found = read_configuration(configuration)
        if configuration == "samux4":
            inputs["corners"] = found
        else:
            inputs["slice_corners"] = found
    inputs["rows"] = rows
    inputs["values"] = read_values(runs, "samux4")
    inputs["slice_values"] = read_values(runs, "sha")
    for needed in (FRAME_CORNER, TAPER_CORNER, NOISE_CORNER):
        if needed not in inputs["corners"]:
            raise DatasheetError(f"signoff/samux4.limits.toml has no corner {needed}")
    inputs["models"] = {corner: ModelRun(runs, corner) for corner in inputs["corners"]}
    inputs["mux"] = mux_lines(runs, inputs["models"])
    inputs["timing"] = read_timing(runs)
    inputs["frame"] = read_frame(runs, FRAME_CORNER)
    inputs["slice_size"] = slice_size()
    inputs["tree"] = tree_commit()
    return inputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m samux4.datasheet",
                                     description="Write doc/datasheet.md and its plots from a sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of sign-off runs laid out like build/signoff (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        inputs = gather(arguments.runs)
        text = document(inputs)
        curves = model_settling(inputs["models"][FRAME_CORNER])
        run = inputs["run"]
        plot_timing(inputs["timing"], run, DOC / "timing.png")
        plot_frame(inputs["frame"], run, FRAME_CORNER, DOC / "frame_load.png")
        plot_modes(inputs["runs"], run, FRAME_CORNER, DOC / "modes.png")
        plot_settling(inputs["frame"], curves, run, FRAME_CORNER, DOC / "settling_time.png")
        plot_bias(inputs["models"], run, DOC / "settling_bias.png")
        plot_noise(inputs["models"][NOISE_CORNER], run, NOISE_CORNER, DOC / "noise_blocks.png")
    except (DatasheetError, ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (DOC / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
