"""Writes doc/datasheet.md and its plots from the last sign-off run and the model"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from samux4 import model  # noqa: E402
from samux4.model_bench import build_slice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TAPER_CORNER = "ss_hot"
COLORS = ("tab:blue", "tab:orange", "tab:purple", "tab:green")
TIME_POINTS = 90

# What each bench simulates. The sha runs from its extracted layout wherever a
# bench instances it; stability and noise break the loop in the bench copy of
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
    "ota_op": "schematic",
    "phases": "schematic",
    "seq_tb": "RTL, phase_gen schematic",
    "seq_flow": "RTL through the flow",
}

PORTS = [
    ("in1p, in1n ... in4p, in4n", "analog in", "channel inputs, 0.55 to 1.05 V a side"),
    ("outp, outn", "analog out", "to the converter's 1 pF a side sampling capacitors"),
    ("vcm", "analog in", "0.80 V common-mode reference"),
    ("iref", "analog in", "bias reference current into the pin, 10 uA nominal, 8.5 to 11.5 uA"),
    ("trk", "digital in", "high in track, low in hold"),
    ("sel1 ... sel4", "digital in", "mux slot enables, at most one high"),
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
]

SEQUENCER_PORTS = [
    ("clk", "in", "100 MHz clock"),
    ("rst_n", "in", "asynchronous assert, synchronous release"),
    ("convert", "in", "synchronous to clk, a rising edge starts a hold"),
    ("trk, sel[3:0]", "out", "to samux4"),
    ("busy", "out", "high from the convert edge to the end of the last slot"),
    ("overrun", "out", "sticky until reset, set by a convert edge that comes less than 100 cycles after the last accepted one"),
]

OPERATING_RANGE = [
    ("supply", "1.62 to 1.98 V"),
    ("temperature", "0 to 85 C"),
    ("input, each side", "0.55 to 1.05 V, 1 V peak-to-peak differential full scale"),
    ("vcm", "0.80 V"),
    ("iref", "8.5 to 11.5 uA (10 uA nominal)"),
    ("converter load", "1 pF a side"),
    ("frame", "1 us or longer (100 cycles of the 100 MHz clock), four 90 ns slots"),
]


# The bank as it was before the corners carried iref, from the whole sign-off then
BEFORE = {"k1": 10, "k2": 6, "power_mw": 1.80, "taper_pct": 70.7, "run": "`make signoff` at 2df9def"}


class DatasheetError(Exception):
    pass


def read_values(name):
    path = RUNS / name / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `make signoff` first")
    values = {}
    with open(path) as table:
        for line in csv.DictReader(table):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return values


def read_rows(config):
    """Rows of a configuration and its included limits, in file order"""
    rows = []
    for path in (ROOT / "signoff" / f"{config}.limits.toml", ROOT / "signoff" / f"{config}.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def read_model(corner):
    path = RUNS / "samux4" / "spec" / "model" / corner / "model.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: the sign-off run has no model at {corner}")
    return json.loads(path.read_text())


def run_name():
    stamp = RUNS / "commit.txt"
    if not stamp.exists():
        raise DatasheetError(f"{stamp} is missing: run `make signoff` first")
    return stamp.read_text().strip()


def figure(value):
    if value == 0 or 0.1 <= abs(value) < 1e4:
        return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"
    return f"{value:.3g}"


def row_cells(row, values):
    """One cell a corner, or the statistic of a mismatch row"""
    found = values.get(row["name"], [])
    if not found:
        return ["not run"] * len(CORNERS)
    cells = []
    for corner in CORNERS:
        at_corner = [(where, v) for where, v in found if re.split(r"[ ,]", where)[0] == corner]
        if not at_corner:
            cells.append("")
        elif all("3sigma" in where for where, _ in at_corner):
            # mean less and plus three sigma, so the larger side is the figure
            worst = max(abs(v) for _, v in at_corner)
            cells.append(f"{figure(worst)} (3 sigma)")
        elif len(at_corner) == 1:
            where, value = at_corner[0]
            statistic = " (sigma)" if "sigma" in where else ""
            cells.append(figure(value) + statistic)
        else:
            values = [v for _, v in at_corner]
            worst = max(values) if "max" in row else min(values)
            cells.append(f"{figure(worst)} (worst of {len(values)})")
    return cells


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']} {unit}".strip()
    return f"at least {row['min']} {unit}".strip()


def results_table(config, values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | bench | source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in read_rows(config):
        bench = row["figure"].split(".")[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = row_cells(row, values)
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {bench} | {SOURCE.get(bench, 'schematic')} |")
    return "\n".join(lines)


def pending_lines():
    """A sentence naming the specification rows that stand open in signoff/pending"""
    path = ROOT / "signoff" / "pending"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    rows = [line.split()[0].split(":")[2] for line in path.read_text().splitlines()
            if line.startswith("samux4:spec:")]
    if not rows:
        return []
    return [f"Not met, and listed in signoff/pending with the attempts made: {', '.join(rows)}.", ""]


def slice_and_ota(data, channel, ratio):
    output = "1" if channel == 1 else "4"
    ota = model.Ota(**data["ota"][output][f"{ratio:g}"])
    return build_slice(data["slice"], ota, data["mux"]), ota


# Plots

def plot_settling_time(data, path):
    figure_, axis = plt.subplots(figsize=(6, 3.6))
    design = {int(k): v for k, v in data["design_ratio"].items()}
    for channel, label in ((1, "channel 1"), (4, "channels 2 to 4")):
        slice_, ota = slice_and_ota(data, channel, design[channel])
        times = np.linspace(1e-9, model.SETTLE_TIME[channel] + 10e-9, TIME_POINTS)
        start = model.start_errors(channel, 0.25)
        errors = [abs(2 * model.settle(slice_, ota, start, t)[0][1]) for t in times]
        axis.semilogy(times * 1e9, np.array(errors) * 1e6, label=f"{label}, ratio {design[channel]:g}")
        axis.axvline(model.SETTLE_TIME[channel] * 1e9, color="grey", linewidth=0.5)
    axis.axhline(250, color="red", linewidth=0.8, label="limit 250 uV")
    axis.axhline(125, color="red", linewidth=0.8, linestyle="--", label="model row 125 uV")
    axis.set_xlabel("time from the slot's phase edge (ns)")
    axis.set_ylabel("differential error at the load (uV)")
    axis.set_ylim(1, 1e6)
    axis.set_title(f"Settling at {TAPER_CORNER}, model from block runs, extracted slice")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def plot_settling_bias(models, path):
    figure_, axis = plt.subplots(figsize=(6, 3.6))
    for corner, color in zip(CORNERS, COLORS):
        data = models[corner]
        errors = data["errors_by_ratio"]["4"]
        ratios = sorted(float(r) for r in errors)
        axis.semilogy(ratios, [errors[f"{r:g}"] * 1e6 for r in ratios], color=color,
                      label=f"model, {corner}")
        points = data["comparison"]
        ratios = sorted(float(r) for r in points)
        axis.semilogy(ratios, [points[f"{r:g}"]["transistors"] * 1e6 for r in ratios], "o", color=color,
                      label=f"transistors, {corner}")
    axis.axhline(125, color="red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("mirror ratio of channel 4 (x iref)")
    axis.set_ylabel("settling error (uV)")
    axis.set_title("Channel 4 settling against bias")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def plot_noise(data, path):
    noise = data["noise"]
    names = list(noise["blocks_uv"]) + ["sampled 2kT/Cs", "total"]
    values = list(noise["blocks_uv"].values()) + [noise["sampled_uv"], noise["total_uv"]]
    figure_, axis = plt.subplots(figsize=(6, 3.2))
    axis.barh(names, values, color=["tab:blue"] * (len(names) - 1) + ["tab:red"])
    axis.axvline(150, color="red", linewidth=0.8)
    axis.set_xlabel("noise at the load, uV rms")
    axis.set_title("Noise by block, ff_hot (85 C), estimate from .noise")
    axis.invert_yaxis()
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def main():
    try:
        run = run_name()
        values = read_values("samux4")
        slice_values = read_values("sha")
        models = {corner: read_model(corner) for corner in CORNERS}
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    plot_settling_time(models[TAPER_CORNER], DOC / "settling_time.png")
    plot_settling_bias(models, DOC / "settling_bias.png")
    plot_noise(models["ff_hot"], DOC / "noise_blocks.png")
    (DOC / "datasheet.md").write_text(document(run, values, slice_values, models))
    return 0


def document(run, values, slice_values, models):
    design = {int(k): v for k, v in models[TAPER_CORNER]["design_ratio"].items()}
    smallest = {int(k): v for k, v in models[TAPER_CORNER]["smallest_ratio"].items()}
    lines = [
        "# samux4 datasheet",
        "",
        f"This file is generated by `make datasheet` (samux4/datasheet.py) from the sign-off run at {run} "
        "and the model that the run's `model` bench evaluated. Edit the generator, not this file.",
        "",
        "samux4 is a four-channel sampled analog multiplexer in SKY130 for a shared 12-bit converter. "
        "Four flip-around SHAs sample together on a convert, and a transmission-gate mux hands each "
        "held value to the converter's 1 pF a side in its own 90 ns slot. A tapered bias bank gives "
        f"channel 1 a mirror ratio of k1 = {design[1]:g} and channels 2 to 4 a ratio of k2 = {design[2]:g} "
        "of the reference current iref, because channel 1 must flip around within its slot while the others "
        "have flipped already.",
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
        "## Operating range",
        "",
        "| quantity | range |",
        "|---|---|",
        *[f"| {a} | {b} |" for a, b in OPERATING_RANGE],
        "",
        "## Results",
        "",
        "Every figure comes from the sign-off run named above. The source column says what was simulated: "
        "extracted means that the SHA runs from its extracted layout in every channel while the other blocks "
        "run from their schematics, schematic copy means the bench copy of the SHA's hold network, and model "
        "means the error model fed by block runs at the same corner. The noise row is an estimate from "
        ".noise plus 2kT/Cs, because ngspice has no periodic noise analysis. Mismatch rows hold over 30 "
        "fixed-seed samples at ss_cold, and an empty cell is a corner at which the row is not judged.",
        "",
        results_table("samux4", values),
        "",
        *pending_lines(),
        "The drawn slice has its own configuration (sha), judged on its extracted layout.",
        "",
        results_table("sha", slice_values),
        "",
        "## Model",
        "",
        "The model (samux4/model.py) splits each slot into slewing at the OTA's measured output current and "
        "linear settling with its measured transconductance and fold pole, the feedback factor and the "
        "loads from the extracted slice, and the mux resistance between the SHA and the converter. It is "
        "checked against channel 4's slot on transistors at its design ratio and at two lower ratios.",
        "",
        "| corner | feedback factor | self capacitance | load | mux | channel 1 | channels 2 to 4 | agreement | INL |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    agreement = {}
    for corner in CORNERS:
        data = models[corner]
        slice_, _ = slice_and_ota(data, 4, design[4])
        prediction = {int(k): v for k, v in data["prediction"].items()}
        worst = max(abs(p["model"] - p["transistors"]) for p in data["comparison"].values())
        agreement[corner] = worst
        lines.append(
            f"| {corner} | {slice_.feedback_factor:.3f} | {slice_.self_capacitance * 1e12:.2f} pF | "
            f"{slice_.load * 1e12:.2f} pF | {data['mux']['resistance']:.0f} Ohm | "
            f"{prediction[1] * 1e6:.1f} uV | {prediction[4] * 1e6:.1f} uV | {worst * 1e6:.1f} uV | "
            f"{max(float(v) for v in data['inl_lsb'].values()):.3f} LSB |")
    worst_corner = max(agreement, key=agreement.get)
    power = dict(values["power"])["tt"]
    taper = dict(values["taper_saving"])["tt"]
    lines += [
        "",
        f"The largest difference between the model and channel 4's slot on transistors is "
        f"{agreement[worst_corner] * 1e6:.1f} uV, at {worst_corner}.",
        "",
        "## Taper",
        "",
        f"At {TAPER_CORNER} (ss, 1.62 V, 85 C, iref 8.5 uA) the smallest mirror ratio that keeps the model's "
        f"error within 125 uV is {smallest[1]:g} for channel 1 and {smallest[4]:g} for channels 2 to 4. The "
        f"bank uses {design[1]:g} and {design[2]:g}, which leaves room for its own ratio mismatch "
        f"(see the README's Taper section). Before the corners carried the reference current, the bank used "
        f"k1 = {BEFORE['k1']} and k2 = {BEFORE['k2']}.",
        "",
        "| bank | power at tt | tapered bank and OTAs against every channel at k1 | run |",
        "|---|---|---|---|",
        f"| k1 = {BEFORE['k1']}, k2 = {BEFORE['k2']} | {BEFORE['power_mw']} mW | {BEFORE['taper_pct']} % | "
        f"{BEFORE['run']} |",
        f"| k1 = {design[1]:g}, k2 = {design[2]:g} | {figure(power)} mW | {figure(taper)} % | this run |",
        "",
        "![settling against time](settling_time.png)",
        "",
        "![settling against bias](settling_bias.png)",
        "",
        "![noise by block](noise_blocks.png)",
        "",
        "## Layout",
        "",
        "The slice (OTA, CMFB, Cs array, Co and switches) is drawn by layout/sha.tcl in Magic.",
        "",
        "![slice layout](sha_layout.png)",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
