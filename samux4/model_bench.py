"""Block runs of the samux4 model at the corner that signoff sets, and the model's figures"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from samux4 import model
from samux4.model import ModelError
from samux4.waveform import WaveformError, load_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
TOP = ROOT / "spice" / "samux4.spice"

# Channel 1 is biased from the bank's output 1, and 2 to 4 from outputs like
# output 4, which stands for them.
RATIOS = {1: list(range(6, 17)), 4: list(range(4, 12))}
# The two lower biases of each comparison are put where the model expects
# these multiples of the design point's error, kept between the floor and
# the ceiling, and the transistors must then lie in COMPARISON_RANGE.
COMPARISON_STEPS = [(1.4, 40e-6), (2.0, 80e-6)]
COMPARISON_CEILING = 200e-6
COMPARISON_RANGE = (25e-6, 250e-6)
CHARGE_LEVELS = 5
FREQUENCY = 10e6
RUN_SECONDS = 900

PHASES = {"p1p", "p1pb", "p1", "p1b", "p2", "p2b"}
HOLD_HIGH = {"p1pb", "p1b", "p2"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
CONVERTER = (22.0, 22.0)


# Running ngspice

def run_deck(name, body, work, header, netlist):
    deck = work / f"{name}.spice"
    deck.write_text(f"* model: {name}\n.include {header}\n.include {netlist}\n{body}")
    log = work / f"{name}.log"
    messages = work / f"{name}.err"

    # ngspice's notes go to stderr, apart, so that they never split a figure's line
    with open(log, "w") as output, open(messages, "w") as notes:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=output, stderr=notes,
                                    timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice did not finish {name} within {RUN_SECONDS} s") from None
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped on {name} with exit code {result.returncode}, see {log}")
    errors = [line for line in (text + messages.read_text()).splitlines()
              if line.lstrip().startswith("Error")]
    if errors:
        raise ModelError(f"{name}: {errors[0]}")
    return text


def committed_deck(name, parameters=None, **lists):
    """A deck of bench/model without its title line, with its parameters and lists filled in"""
    body = (DECKS / f"{name}.spice").read_text().split("\n", 1)[1]
    for key, values in lists.items():
        body = body.replace(f"${key}", " ".join(f"{v:g}" for v in values))
    lines = [f".param {key}={number:g}" for key, number in (parameters or {}).items()]
    return "\n".join(lines + [body])


def numbers(text, pattern, required=True):
    """Every match of a line pattern, with its groups as floats"""
    found = [tuple(float(g) for g in match.groups()) for match in re.finditer(pattern, text, re.M)]
    if required and not found:
        raise ModelError(f"no line matched {pattern!r}")
    return found


def table(path, scale):
    """A wrdata table by column name, with at least two columns and three rows"""
    try:
        columns = load_table(path, scale)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    if len(columns) < 2 or len(columns[scale]) < 3:
        raise ModelError(f"{path}: a table needs two columns and three rows")
    return columns


NUMBER = r"([-+0-9.eE]+)"


# The top netlist's wire estimates

def wire_loads(text):
    """Estimated wire capacitance on the converter bus and on an SHA output, from the top netlist"""
    loads = {}
    for key, name in (("out", "cw_outp"), ("hold", "cw_hold4p")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise ModelError(f"the top netlist has no wire estimate {name}")
        loads[key] = value(match.group(1))
    return loads


# The extracted slice

def subcircuit(netlist_text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no .subckt {name} in the netlist")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (IndexError, ValueError):
        raise ModelError(f"{text!r} is not a value") from None


def parameters(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def slice_nodes(lines):
    """Output, bottom plate and sum node of each side, found through the p2 switch and Cs

    Returns the node groups and each side's bottom plate.
    """
    mos = [line.split() for line in lines if line.startswith("X") and "fet" in line]
    mims = [line.split() for line in lines if line.startswith("X") and MIM in line]
    groups = {}
    bottoms = {}
    for side in ("p", "n"):
        output = f"out{side}"
        found = {t[1] if t[3] == output else t[3] for t in mos
                 if t[2] == "p2" and output in (t[1], t[3])}
        if len(found) != 1:
            raise ModelError(f"expected one bottom plate behind {output}'s p2 switch, found {found}")
        bottom = found.pop()
        sums = {t[1] if t[2] == bottom else t[2] for t in mims if bottom in (t[1], t[2])}
        if len(sums) != 1:
            raise ModelError(f"expected one sum node on {output}'s Cs, found {sums}")
        groups[f"out_{side}"] = {output, bottom}
        groups[f"sum_{side}"] = sums
        bottoms[side] = bottom
    return groups, bottoms


def group_of(net, groups):
    return next((name for name, nets in groups.items() if net in nets), None)


def mirror(group):
    return group[:-1] + ("n" if group.endswith("p") else "p")


def capacitance_deck(lines, groups):
    """Each MIM size once, and a copy of every switch on a node of the slice, in hold"""
    deck = ["Vdd vdd 0 {vdd}", "Vmid mid 0 0.8"]
    sources = []
    sizes = sorted({(float(parameters(l.split())["w"]), float(parameters(l.split())["l"]))
                    for l in lines if l.startswith("X") and MIM in l} | {CONVERTER})
    for index, (width, length) in enumerate(sizes):
        deck.append(f"Vmim{index} mim{index} 0 0.8 ac 1")
        deck.append(f"Xmim{index} mim{index} mid {MIM} W={width} L={length} MF=1 m=1")
        sources.append((f"Vmim{index}", ("mim", width, length)))
    for line in lines:
        tokens = line.split()
        if not (tokens[0].startswith("X") and "fet" in line and tokens[2] in PHASES):
            continue
        name, drain, gate, source, bulk = tokens[:5]
        terminals = []
        for role, net in (("d", drain), ("s", source)):
            group = group_of(net, groups)
            node = f"{name}_{role}"
            ac = " ac 1" if group else ""
            deck.append(f"V{name}_{role} {node} 0 0.8{ac}")
            if group:
                sources.append((f"V{name}_{role}", ("switch", group, net)))
            terminals.append(node)
        gate_level = "vdd" if gate in HOLD_HIGH else "0"
        body = "vdd" if bulk == "vdd" else "0"
        deck.append(f"{name}_copy {terminals[0]} {gate_level} {terminals[1]} {body} "
                    + " ".join(tokens[5:]))
    deck.append(".control\nset num_threads=1\nac lin 1 10Meg 10Meg")
    for source, _ in sources:
        deck.append(f"let c_value = -imag(i({source})) / (2*pi*{FREQUENCY:g})")
        deck.append(f"echo cap {source.lower()} $&c_value")
    deck.append(".endc\n.end\n")
    return "\n".join(deck), sources


def slice_capacitances(lines, groups, bottoms, measured):
    """Capacitances a side for differential signals, averaged over the two sides

    bottom is the part of output that sits on Cs's bottom plate.
    """
    unit = {key[1:]: measured[source.lower()] for source, key in measured["sources"] if key[0] == "mim"}
    totals = {side: {"sampling": 0.0, "sum": 0.0, "output": 0.0, "bottom": 0.0} for side in "pn"}

    def add(net, kind_if_ground, amount, other):
        group = group_of(net, groups)
        side = group[-1]
        other_group = group_of(other, groups)
        if other_group == group:
            return
        if other_group == mirror(group):
            credit = 2 * amount
        elif other_group and other_group[-1] == side:
            totals[side]["sampling"] += amount
            return
        else:
            credit = amount
        totals[side][kind_if_ground] += credit
        if net == bottoms[side]:
            totals[side]["bottom"] += credit

    for line in lines:
        tokens = line.split()
        if tokens[0].startswith("C"):
            first, second, amount = tokens[1], tokens[2], value(tokens[3])
        elif tokens[0].startswith("X") and MIM in line:
            p = parameters(tokens)
            first, second = tokens[1], tokens[2]
            amount = unit[(float(p["w"]), float(p["l"]))]
        else:
            continue
        for net, other in ((first, second), (second, first)):
            group = group_of(net, groups)
            if group:
                kind = "output" if group.startswith("out") else "sum"
                if kind == "output" and group_of(other, groups) == f"sum_{group[-1]}":
                    continue
                add(net, kind, amount, other)

    for source, key in measured["sources"]:
        if key[0] == "switch":
            _, group, net = key
            side = group[-1]
            kind = "output" if group.startswith("out") else "sum"
            totals[side][kind] += measured[source.lower()]
            if net == bottoms[side]:
                totals[side]["bottom"] += measured[source.lower()]

    return {kind: (totals["p"][kind] + totals["n"][kind]) / 2 for kind in totals["p"]}


# Block runs

def run_ota(work, header, netlist, output, ratios, swing_ratios, name):
    text = run_deck(name, committed_deck(
        "ota", model_ratios_swing=swing_ratios, model_ratios=ratios, model_output=[output]),
        work, header, netlist)
    figures = {}
    for ratio, _, imax in numbers(text, rf"^ota ratio {NUMBER} gm {NUMBER} imax {NUMBER}"):
        figures[ratio] = {"imax": imax}
    for ratio, c_out in numbers(text, rf"^ota ratio {NUMBER} c_out {NUMBER}"):
        figures.setdefault(ratio, {})["c_out"] = c_out
    for ratio, c_in in numbers(text, rf"^ota ratio {NUMBER} c_in {NUMBER}"):
        figures.setdefault(ratio, {})["c_in"] = c_in
    swing = {}
    for ratio, step, vout, vin in numbers(
            text, rf"^ota ratio {NUMBER} swing {NUMBER} vout {NUMBER} vin {NUMBER}", bool(swing_ratios)):
        swing.setdefault(ratio, []).append((vout, vin))

    otas = {}
    for ratio in ratios:
        found = figures.get(ratio, {})
        if set(found) != {"imax", "c_out", "c_in"}:
            raise ModelError(f"the OTA run gave no complete figures at ratio {ratio:g}")

        # the restoring current rises with the input, so the sweep's sign is turned
        curve = table(work / f"ota_curve_{output}_{ratio:g}", "v-sweep")
        inputs, currents = model.odd_part(curve["v-sweep"], -curve["idiff"])
        gm = float(np.interp(0.0, inputs, np.gradient(currents, inputs)))
        sweep = table(work / f"ota_gm_{output}_{ratio:g}", "frequency")
        pole = model.fitted_pole(sweep["frequency"], sweep["g_real"] + 1j * sweep["g_imag"])
        if not gm > 0:
            raise ModelError(f"the OTA shows no transconductance at ratio {ratio:g}")
        otas[ratio] = model.Ota(ratio, gm, found["imax"], found["c_in"], found["c_out"], pole,
                                tuple(inputs), tuple(currents))
    for ratio in swing_ratios:
        if len(swing.get(ratio, [])) != 9:
            raise ModelError(f"the OTA's swing run is incomplete at ratio {ratio:g}")
    return otas, {r: np.array(sorted(points)) for r, points in swing.items()}


def design_ratios(netlist_text):
    """The bank's mirror ratios, from its subcircuit line"""
    match = re.search(r"^\.subckt bias_bank\b.*$", netlist_text, re.M | re.I)
    if not match:
        raise ModelError("no .subckt bias_bank in the netlist")
    values = parameters(match.group(0).split())
    try:
        k1, k2 = float(values["k1"]), float(values["k2"])
    except KeyError:
        raise ModelError("bias_bank has no default k1 and k2") from None
    return {1: k1, 2: k2, 3: k2, 4: k2}


def run_mux(work, header, netlist):
    text = run_deck("mux", committed_deck("mux"), work, header, netlist)
    (r_top, r_bottom), = numbers(text, rf"^mux r_top {NUMBER} r_bottom {NUMBER}")
    (c_closed,), = numbers(text, rf"^mux c_closed {NUMBER}")
    (c_sha_open,), = numbers(text, rf"^mux c_sha_open {NUMBER}")
    return {"resistance_top": r_top, "resistance_bottom": r_bottom,
            "c_sha": c_sha_open, "c_load": c_closed - c_sha_open}


def run_slot(work, header, netlist, ratios, wires, name):
    """Channel 4's slot: each ratio's error, the charge and droop, and the windows of channels 2 to 4"""
    text = run_deck(name, committed_deck("slot", {"wire_hold": wires["hold"], "wire_out": wires["out"]},
                                         model_ratios=ratios), work, header, netlist)
    errors = {r: e * 1e-6 for r, e in numbers(text, rf"^slot ratio {NUMBER} err_uv {NUMBER}")}
    extended = {r: (q, d) for r, q, d in
                numbers(text, rf"^slot ratio {NUMBER} charge_mv {NUMBER} droop_uv {NUMBER}")}
    edges = numbers(text, rf"^slot channel {NUMBER} ratio {NUMBER} open {NUMBER} close {NUMBER}")
    if set(errors) != set(ratios) or set(extended) != set(ratios):
        raise ModelError(f"the slot run gave ratios {sorted(errors)} for {ratios}")
    windows = {int(channel): model.Window(0.0, close - open_) for channel, ratio, open_, close in edges
               if ratio == ratios[0]}
    if set(windows) != {2, 3, 4}:
        raise ModelError(f"the slot run timed channels {sorted(windows)}, not 2 to 4")
    return errors, extended, windows


def run_flip(work, header, netlist, ratios, wires, name):
    """Channel 1's slot: each ratio's error, and the window from p2 closing"""
    text = run_deck(name, committed_deck("flip", {"wire_hold": wires["hold"], "wire_out": wires["out"]},
                                         model_ratios=ratios), work, header, netlist)
    errors = {r: e * 1e-6 for r, e in numbers(text, rf"^flip ratio {NUMBER} err_uv {NUMBER}")}
    edges = {r: (s, o, c) for r, s, o, c, _ in
             numbers(text, rf"^flip ratio {NUMBER} start {NUMBER} open {NUMBER} close {NUMBER} read {NUMBER}")}
    if set(errors) != set(ratios) or set(edges) != set(ratios):
        raise ModelError(f"the flip run gave ratios {sorted(errors)} for {ratios}")
    start, open_, close = edges[ratios[0]]
    return errors, model.Window(open_ - start, close - start)


def run_charge(work, header, netlist, ratios, wires):
    """The mux's charge at the read against the output level, behind an SHA at each ratio"""
    text = run_deck("charge", committed_deck("charge", {"wire_hold": wires["hold"], "wire_out": wires["out"]},
                                             model_ratios=ratios), work, header, netlist)
    charge = {}
    for ratio, level, _, step in numbers(
            text, rf"^charge ratio {NUMBER} level {NUMBER} output {NUMBER} step_mv {NUMBER}"):
        charge.setdefault(ratio, []).append((level * model.FULL_SCALE / 2, step * 1e-3))
    for ratio in ratios:
        if len(charge.get(ratio, [])) != CHARGE_LEVELS:
            raise ModelError(f"the charge run is incomplete at ratio {ratio:g}")
    return {r: np.array(sorted(points)) for r, points in charge.items()}


def build_slice(caps, ota, mux, wires):
    return model.Slice(
        sampling=caps["sampling"],
        sum_node=caps["sum"] + ota.input_capacitance,
        output=caps["output"] + ota.output_capacitance + mux["c_sha"] + wires["hold"],
        load=mux["c_converter"] + wires["out"] + mux["c_load"],
        mux_resistance=(mux["resistance_top"], mux["resistance_bottom"]),
        bottom_plate=caps["bottom"],
    )


def comparison_ratios(errors_by_ratio, design):
    """Two ratios below the design ratio, where the model expects the comparison's errors

    Only ratios up to the design ratio are searched, because above it the
    error can pass through zero where the closed loop overshoots.
    """
    below = {r: e for r, e in errors_by_ratio.items() if r <= design}
    targets = [min(max(factor * errors_by_ratio[design], floor), COMPARISON_CEILING)
               for factor, floor in COMPARISON_STEPS]
    lower = {min(round(4 * model.ratio_for_error(below, e)) / 4, design - 0.25 * (i + 1))
             for i, e in enumerate(targets)}
    if len(lower) != 2:
        raise ModelError(f"no two distinct lower biases below ratio {design:g}")
    return sorted(lower, reverse=True)


def check_range(channel, transistor, ratios):
    low, high = COMPARISON_RANGE
    for ratio in ratios:
        if not low <= transistor[ratio] <= high:
            raise ModelError(f"channel {channel} at ratio {ratio:g} reads {transistor[ratio] * 1e6:.1f} uV on "
                             f"transistors, outside the comparison's {low * 1e6:g} to {high * 1e6:g} uV")


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        return report(work, header, netlist, corner)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def report(work, header, netlist, corner):
    netlist_text = Path(netlist).read_text()
    wires = wire_loads(TOP.read_text())
    sha = subcircuit(netlist_text, "sha")
    groups, bottoms = slice_nodes(sha)

    # capacitances of the slice and of a converter plate
    deck, sources = capacitance_deck(sha, groups)
    text = run_deck("capacitance", deck, work, header, netlist)
    measured = {name: c for name, c in
                ((m.group(1), float(m.group(2))) for m in re.finditer(rf"^cap (\S+) {NUMBER}", text, re.M))}
    measured["sources"] = sources
    for source, _ in sources:
        if source.lower() not in measured:
            raise ModelError(f"no capacitance for {source}")
    caps = slice_capacitances(sha, groups, bottoms, measured)
    mux = run_mux(work, header, netlist)
    mux["c_converter"] = measured[next(s for s, k in sources if k == ("mim",) + CONVERTER).lower()]

    # OTA over the ratios, from the bank's output 1 for channel 1 and output 4 for the others
    design = design_ratios(netlist_text)
    otas = {}
    swing = {}
    for output in (1, 4):
        ratios = sorted(set(RATIOS[output]) | {design[output]})
        otas[output], swing[output] = run_ota(work, header, netlist, output, ratios, [design[output]],
                                              f"ota_output{output}")

    def bank_output(channel):
        return 1 if channel == 1 else 4

    def predicted(channel, ratio, window, droop=0.0):
        ota = otas[bank_output(channel)][ratio]
        return model.settling_error(build_slice(caps, ota, mux, wires), ota, channel, window, droop=droop)

    # each channel's window from phase_gen's edges at the design ratios
    slot_errors, extended, windows = run_slot(work, header, netlist, [design[4]], wires, "slot")
    flip_errors, windows[1] = run_flip(work, header, netlist, [design[1]], wires, "flip")
    charge_mv, droop_uv = extended[design[4]]
    droop = droop_uv * 1e-6

    # Channels 1 and 4 on transistors at the design ratio and two lower ones.
    # A comparison that cannot be placed or lands outside its range leaves its
    # agreement figure out, which fails that row, while the predictions still
    # give their own figures.
    transistor = {1: flip_errors, 4: slot_errors}
    comparison = {}
    missing = {}
    for channel in (1, 4):
        transistor[channel][design[channel]] = abs(transistor[channel][design[channel]])
        try:
            # the droop, a few tenths of a microvolt of either sign, is left out of the search
            expected = {r: predicted(channel, r, windows[channel]) for r in otas[bank_output(channel)]}
            lower = comparison_ratios(expected, design[channel])
            extra = [r for r in lower if r not in otas[bank_output(channel)]]
            if extra:
                more, _ = run_ota(work, header, netlist, bank_output(channel), extra, [],
                                  f"ota_comparison{channel}")
                otas[bank_output(channel)].update(more)
            if channel == 1:
                more_errors, _ = run_flip(work, header, netlist, lower, wires, "flip_comparison")
            else:
                more_errors, _, _ = run_slot(work, header, netlist, lower, wires, "slot_comparison")
            transistor[channel].update({r: abs(e) for r, e in more_errors.items()})
            check_range(channel, transistor[channel], lower)
        except ModelError as error:
            missing[channel] = str(error)
            continue
        comparison[channel] = {r: predicted(channel, r, windows[channel], droop) for r in [design[channel]] + lower}
    agreement = {ch: max(abs(comparison[ch][r] - transistor[ch][r]) for r in comparison[ch]) for ch in comparison}

    # predictions, their parts and the smallest ratios
    parts = {}
    for channel in (1, 2, 3, 4):
        ota = otas[bank_output(channel)][design[channel]]
        parts[channel] = model.settling_parts(build_slice(caps, ota, mux, wires), ota, channel, windows[channel],
                                              droop=droop)
    prediction = {ch: abs(parts[ch]["read"]) for ch in parts}
    errors_by_ratio = {ch: {r: predicted(ch, r, windows[ch], droop) for r in RATIOS[bank_output(ch)]}
                       for ch in (1, 2, 3, 4)}
    smallest = {ch: model.smallest_ratio(errors) for ch, errors in errors_by_ratio.items()}

    # A set of n channels reads its lowest one first, in slot 1 with the boost,
    # and the others in slots 2 to n, so slot k's search stands for the k-th read.
    by_set = {}
    for size in (1, 2, 3, 4):
        later = [smallest[slot] for slot in range(2, size + 1)]
        by_set[size] = {"first": smallest[1], "later": None if None in later else max(later, default=None)}

    # static errors, with the mux charge behind each channel's SHA
    charge = run_charge(work, header, netlist, [design[1], design[4]], wires)
    design_slice = {ch: build_slice(caps, otas[bank_output(ch)][design[ch]], mux, wires) for ch in (1, 4)}
    inl = {}
    gain_mv = {}
    for ch in (1, 4):
        points = swing[bank_output(ch)][design[ch]]
        beta = design_slice[ch].feedback_factor
        steps = charge[design[ch]]
        inl[ch] = model.inl_parts(points[:, 0], points[:, 1], beta, steps[:, 0], steps[:, 1])
        gain_mv[ch] = float(np.max(np.abs(model.gain_error(points[:, 1], beta)))) * 1e3

    # noise at the noise row's temperature: .noise in hold, and 2kT/Cs on the extracted Cs
    noise = run_noise(work, header, netlist)
    noise["sampled_uv"] = model.sampled_noise(model.NOISE_TEMPERATURE, caps["sampling"]) * 1e6
    noise["total_uv"] = model.total_noise(noise["hold_uv"], noise["sampled_uv"])

    reference = design_slice[4]
    print(f"corner {corner}: feedback factor {reference.feedback_factor:.4f}, "
          f"Cs {caps['sampling'] * 1e12:.3f} pF, self {reference.self_capacitance * 1e12:.3f} pF, "
          f"load {reference.load * 1e12:.3f} pF, mux {mux['resistance_top']:.0f} and "
          f"{mux['resistance_bottom']:.0f} Ohm at the ends of the swing")
    for ch in (1, 2, 3, 4):
        print(f"channel {ch} window: load joins at {windows[ch].connect * 1e9:.2f} ns, "
              f"leaves at {windows[ch].disconnect * 1e9:.2f} ns")
    for ch in comparison:
        for r in comparison[ch]:
            print(f"channel {ch} at ratio {r:g}: model {comparison[ch][r] * 1e6:.1f} uV, "
                  f"transistors {transistor[ch][r] * 1e6:.1f} uV")
    for ch, reason in missing.items():
        print(f"channel {ch} has no comparison: {reason}")
    for ch in (1, 2, 3, 4):
        p = parts[ch]
        print(f"channel {ch} parts: slewing {p['slewing_time'] * 1e9:.1f} ns, " + ", ".join(
            f"{name} {p[name] * 1e6:.2f} uV" for name in ("slewing", "linear", "kickback", "droop", "read")))
    for ch, name in ((4, "agree_uv"), (1, "agree_ch1_uv")):
        if ch in agreement:
            print(f"{name} = {agreement[ch] * 1e6:.2f}")
    for ch in (1, 2, 3, 4):
        print(f"settling_ch{ch}_uv = {prediction[ch] * 1e6:.2f}")
    print(f"settling_worst_uv = {max(prediction.values()) * 1e6:.2f}")
    for ch in (1, 2, 3, 4):
        ratio = smallest[ch]
        print(f"min_ratio_ch{ch} = {ratio if ratio is not None else -1:g}")
    for size in (2, 3, 4):
        later = by_set[size]["later"]
        print(f"min_ratio_later_{size}ch = {later if later is not None else -1:g}")
    print(f"inl_ota_lsb = {max(i['ota'] for i in inl.values()):.4f}")
    print(f"inl_mux_lsb = {max(i['mux'] for i in inl.values()):.4f}")
    print(f"inl_lsb = {max(i['sum'] for i in inl.values()):.4f}")
    print(f"gain_error_mv = {max(gain_mv.values()):.3f}")
    print(f"mux_charge_mv = {abs(charge_mv):.3f}")
    print(f"droop_uv = {abs(droop_uv):.4f}")
    print(f"noise_uv = {noise['total_uv']:.1f}")

    summary = {
        "corner": corner,
        "slice": {k: float(v) for k, v in caps.items()},
        "mux": {k: float(v) for k, v in mux.items()},
        "wires": wires,
        "design_ratio": design,
        "windows": {ch: vars(w) for ch, w in windows.items()},
        "ota": {output: {f"{r:g}": vars(o) for r, o in by_ratio.items()} for output, by_ratio in otas.items()},
        "swing": {output: {f"{r:g}": points.tolist() for r, points in by_ratio.items()}
                  for output, by_ratio in swing.items()},
        "charge": {f"{r:g}": points.tolist() for r, points in charge.items()},
        "comparison": {ch: {f"{r:g}": {"model": comparison[ch][r], "transistors": transistor[ch][r]}
                            for r in comparison[ch]} for ch in comparison},
        "comparison_missing": missing,
        "agreement": agreement,
        "errors_by_ratio": {ch: {f"{r:g}": e for r, e in errors.items()} for ch, errors in errors_by_ratio.items()},
        "parts": parts,
        "prediction": prediction,
        "smallest_ratio": smallest,
        "smallest_by_set": by_set,
        "inl_lsb": inl,
        "gain_error_mv": gain_mv,
        "mux_charge_mv": charge_mv,
        "droop_uv": droop_uv,
        "noise": noise,
    }
    (work / "model.json").write_text(json.dumps(summary, indent=1, default=float))
    return 0


def run_noise(work, header, netlist):
    """The noise bench's .noise in hold, by block, at the bias with more hold noise"""
    body = (ROOT / "bench" / "noise.spice").read_text().split("\n", 1)[1]
    body = body.replace(".include sha_hold.inc", f".include {ROOT / 'bench' / 'sha_hold.inc'}")
    body = body.replace(".include ../spice/bank_ratios.inc", f".include {ROOT / 'spice' / 'bank_ratios.inc'}")
    # the last .temp line holds, so this one sets the noise row's temperature at every corner
    body = f".temp {model.NOISE_TEMPERATURE:g}\n" + body
    text = run_deck("noise", body, work, header, netlist)
    estimates = numbers(text, rf"^estimate at channel \S+ hold {NUMBER} uV rms .* sampled 2kT/Cs {NUMBER} "
                              rf"uV rms,? total {NUMBER} uV rms")
    blocks = {}
    for name in ("pad resistors", "mux switches", "OTA", "the rest"):
        blocks[name] = [v for (v,) in numbers(text, rf"^{re.escape(name)}\b.*? {NUMBER}\s*$")]
        if len(blocks[name]) != len(estimates):
            raise ModelError(f"the noise run gave {name} {len(blocks[name])} times for {len(estimates)} channels")
    worst = max(range(len(estimates)), key=lambda i: estimates[i][0])
    return {
        "hold_uv": estimates[worst][0],
        "blocks_uv": {name: values[worst] for name, values in blocks.items()},
    }


if __name__ == "__main__":
    sys.exit(main())
