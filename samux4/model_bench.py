"""Block runs of the samux4 model at the corner that signoff sets, and the model's figures"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from samux4 import model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

# Channel 1 is biased from the bank's output 1, and 2 to 4 from outputs like
# output 4, which stands for them.
RATIOS = {1: list(range(8, 19)), 4: list(range(4, 13))}
# The two lower biases of the comparison are put where the model expects these
# multiples of the design point's error, kept between the floor and 200 uV
COMPARISON_STEPS = [(1.4, 40e-6), (2.0, 80e-6)]
COMPARISON_CEILING = 200e-6
CONVERTER_WIRE = 50e-15               # estimated wire on outp, as in the benches
SLOT_TIME = 90e-9                     # en4's width in the slot deck
FREQUENCY = 10e6

PHASES = {"p1p", "p1pb", "p1", "p1b", "p2", "p2b"}
HOLD_HIGH = {"p1pb", "p1b", "p2"}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class ModelError(Exception):
    pass


# Running ngspice

def run_deck(name, body, work, header, netlist):
    deck = work / f"{name}.spice"
    deck.write_text(f"* model: {name}\n.include {header}\n.include {netlist}\n{body}")
    log = work / f"{name}.log"
    messages = work / f"{name}.err"

    # ngspice's notes go to stderr, apart, so that they never split a figure's line
    with open(log, "w") as output, open(messages, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=output, stderr=notes)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped on {name} with exit code {result.returncode}, see {log}")
    errors = [line for line in (text + messages.read_text()).splitlines()
              if line.lstrip().startswith("Error")]
    if errors:
        raise ModelError(f"{name}: {errors[0]}")
    return text


def committed_deck(name, **lists):
    """A deck of bench/model without its title line, with its lists filled in"""
    body = (DECKS / f"{name}.spice").read_text().split("\n", 1)[1]
    for key, values in lists.items():
        body = body.replace(f"${key}", " ".join(f"{v:g}" for v in values))
    return body


def numbers(text, pattern, required=True):
    """Every match of a line pattern, with its groups as floats"""
    found = [tuple(float(g) for g in match.groups()) for match in re.finditer(pattern, text, re.M)]
    if required and not found:
        raise ModelError(f"no line matched {pattern!r}")
    return found


NUMBER = r"([-+0-9.eE]+)"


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
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def parameters(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def slice_nodes(lines):
    """Output, bottom plate and sum node of each side, found through the p2 switch and Cs"""
    mos = [line.split() for line in lines if line.startswith("X") and "fet" in line]
    mims = [line.split() for line in lines if line.startswith("X") and MIM in line]
    groups = {}
    for side in ("p", "n"):
        output = f"out{side}"
        bottoms = {t[1] if t[3] == output else t[3] for t in mos
                   if t[2] == "p2" and output in (t[1], t[3])}
        if len(bottoms) != 1:
            raise ModelError(f"expected one bottom plate behind {output}'s p2 switch, found {bottoms}")
        bottom = bottoms.pop()
        sums = {t[1] if t[2] == bottom else t[2] for t in mims if bottom in (t[1], t[2])}
        if len(sums) != 1:
            raise ModelError(f"expected one sum node on {output}'s Cs, found {sums}")
        groups[f"out_{side}"] = {output, bottom}
        groups[f"sum_{side}"] = sums
    return groups


def group_of(net, groups):
    return next((name for name, nets in groups.items() if net in nets), None)


def mirror(group):
    return group[:-1] + ("n" if group.endswith("p") else "p")


def capacitance_deck(lines, groups):
    """Each MIM size once, and a copy of every switch on a node of the slice, in hold"""
    deck = ["Vdd vdd 0 {vdd}", "Vmid mid 0 0.8"]
    sources = []
    sizes = sorted({(float(parameters(l.split())["w"]), float(parameters(l.split())["l"]))
                    for l in lines if l.startswith("X") and MIM in l})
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
                sources.append((f"V{name}_{role}", ("switch", group)))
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


def slice_capacitances(lines, groups, measured):
    """Capacitances a side for differential signals, averaged over the two sides"""
    unit = {key[1:]: measured[source.lower()] for source, key in measured["sources"] if key[0] == "mim"}
    totals = {side: {"sampling": 0.0, "sum": 0.0, "output": 0.0} for side in "pn"}

    def add(group, kind_if_ground, amount, other):
        side = group[-1]
        other_group = group_of(other, groups)
        if other_group == group:
            return
        if other_group == mirror(group):
            totals[side][kind_if_ground] += 2 * amount
        elif other_group and other_group[-1] == side:
            totals[side]["sampling"] += amount
        else:
            totals[side][kind_if_ground] += amount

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
                add(group, kind, amount, other)

    for source, key in measured["sources"]:
        if key[0] == "switch":
            group = key[1]
            kind = "output" if group.startswith("out") else "sum"
            totals[group[-1]][kind] += measured[source.lower()]

    return {kind: (totals["p"][kind] + totals["n"][kind]) / 2 for kind in ("sampling", "sum", "output")}


# Block runs

def run_ota(work, header, netlist, output, ratios, swing_ratios, name):
    text = run_deck(name, committed_deck(
        "ota", model_ratios_swing=swing_ratios, model_ratios=ratios, model_output=[output]),
        work, header, netlist)
    otas = {}
    for ratio, gm, imax in numbers(text, rf"^ota ratio {NUMBER} gm {NUMBER} imax {NUMBER}"):
        otas[ratio] = {"gm": abs(gm), "imax": imax}
    for ratio, c_out in numbers(text, rf"^ota ratio {NUMBER} c_out {NUMBER}"):
        otas[ratio]["c_out"] = c_out
    for ratio, c_in in numbers(text, rf"^ota ratio {NUMBER} c_in {NUMBER}"):
        otas[ratio]["c_in"] = c_in
    for ratio, f_pole in numbers(text, rf"^ota ratio {NUMBER} f_pole {NUMBER}"):
        otas[ratio]["f_pole"] = f_pole
    swing = {}
    for ratio, step, vout, vin in numbers(
            text, rf"^ota ratio {NUMBER} swing {NUMBER} vout {NUMBER} vin {NUMBER}", bool(swing_ratios)):
        swing.setdefault(ratio, []).append((vout, vin))
    for ratio in ratios:
        if ratio not in otas or len(otas[ratio]) != 5 or otas[ratio]["f_pole"] <= 0:
            raise ModelError(f"the OTA run gave no complete figures at ratio {ratio}")
    for ratio in swing_ratios:
        if len(swing.get(ratio, [])) != 11:
            raise ModelError(f"the OTA's swing run is incomplete at ratio {ratio}")
    result = {r: model.Ota(r, o["gm"], o["imax"], o["c_in"], o["c_out"], 2 * np.pi * o["f_pole"])
              for r, o in otas.items()}
    return result, {r: np.array(sorted(points)) for r, points in swing.items()}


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


def build_slice(caps, ota, mux):
    return model.Slice(
        sampling=caps["sampling"],
        sum_node=caps["sum"] + ota.input_capacitance,
        output=caps["output"] + ota.output_capacitance + mux["c_sha"],
        load=mux["c_converter"] + CONVERTER_WIRE + mux["c_load"],
        mux_resistance=mux["resistance"],
    )


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        return report(work, header, netlist, corner, temperature)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def report(work, header, netlist, corner, temperature):
    netlist_text = Path(netlist).read_text()
    sha = subcircuit(netlist_text, "sha")
    groups = slice_nodes(sha)

    # capacitances of the slice
    deck, sources = capacitance_deck(sha, groups)
    text = run_deck("capacitance", deck, work, header, netlist)
    measured = {name: c for name, c in
                ((m.group(1), float(m.group(2))) for m in re.finditer(rf"^cap (\S+) {NUMBER}", text, re.M))}
    measured["sources"] = sources
    for source, _ in sources:
        if source.lower() not in measured:
            raise ModelError(f"no capacitance for {source}")
    caps = slice_capacitances(sha, groups, measured)
    converter = measured[next(s for s, k in sources if k == ("mim", 22.0, 22.0)).lower()]

    # mux
    text = run_deck("mux", committed_deck("mux"), work, header, netlist)
    (r_top, r_bottom), = numbers(text, rf"^mux r_top {NUMBER} r_bottom {NUMBER}")
    (c_closed,), = numbers(text, rf"^mux c_closed {NUMBER}")
    (c_sha_open,), = numbers(text, rf"^mux c_sha_open {NUMBER}")
    mux = {"resistance": (r_top + r_bottom) / 2, "c_sha": c_sha_open,
           "c_load": c_closed - c_sha_open, "c_converter": converter}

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

    def predicted(channel, ratio, time=None, droop=0.0):
        ota = otas[bank_output(channel)][ratio]
        return model.settling_error(build_slice(caps, ota, mux), ota, channel, time=time, droop=droop)

    errors_by_ratio = {ch: {r: predicted(ch, r) for r in otas[bank_output(ch)]} for ch in (1, 4)}

    # channel 4 on transistors at its design ratio and two lower ones
    slot_errors = {r: predicted(4, r, SLOT_TIME) for r in otas[4]}
    targets = [min(max(factor * slot_errors[design[4]], floor), COMPARISON_CEILING)
               for factor, floor in COMPARISON_STEPS]
    lower = {min(round(4 * model.ratio_for_error(slot_errors, e)) / 4, design[4] - 0.25 * (i + 1))
             for i, e in enumerate(targets)}
    comparison = [design[4]] + sorted(lower, reverse=True)
    if len(comparison) != 3:
        raise ModelError(f"no two distinct lower biases below ratio {design[4]:g}")
    extra = [r for r in comparison if r not in otas[4]]
    if extra:
        more, _ = run_ota(work, header, netlist, 4, extra, [], "ota_comparison")
        otas[4].update(more)
    text = run_deck("slot", committed_deck("slot", model_ratios=comparison), work, header, netlist)
    transistor = {r: abs(e) * 1e-6 for r, e in numbers(text, rf"^slot ratio {NUMBER} err_uv {NUMBER}")}
    extended = {r: (q, d) for r, q, d in
                numbers(text, rf"^slot ratio {NUMBER} charge_mv {NUMBER} droop_uv {NUMBER}")}
    if set(transistor) != set(comparison):
        raise ModelError(f"the slot run gave ratios {sorted(transistor)} for {comparison}")
    charge_mv, droop_uv = extended[design[4]]
    droop = droop_uv * 1e-6
    slot_model = {r: predicted(4, r, SLOT_TIME, droop) for r in comparison}
    agreement = max(abs(slot_model[r] - transistor[r]) for r in comparison)

    # predictions at the design ratios
    prediction = {ch: predicted(ch, design[ch], droop=droop) for ch in (1, 2, 3, 4)}
    smallest = {ch: model.smallest_ratio(errors_by_ratio[1 if ch == 1 else 4]) for ch in (1, 2, 3, 4)}

    # static errors
    design_slice = {ch: build_slice(caps, otas[ch][design[ch]], mux) for ch in (1, 4)}
    inl = {}
    gain_mv = {}
    for ch in (1, 4):
        points = swing[ch][design[ch]]
        beta = design_slice[ch].feedback_factor
        inl[ch] = model.integral_nonlinearity(points[:, 0], points[:, 1], beta)
        gain_mv[ch] = float(np.max(np.abs(model.gain_error(points[:, 1], beta)))) * 1e3

    # noise: .noise in hold, and 2kT/Cs on the extracted Cs
    noise = run_noise(work, header, netlist)
    noise["sampled_uv"] = model.sampled_noise(temperature, caps["sampling"]) * 1e6
    noise["total_uv"] = model.total_noise(noise["hold_uv"], noise["sampled_uv"])

    print(f"corner {corner}: feedback factor {design_slice[4].feedback_factor:.4f}, "
          f"Cs {caps['sampling'] * 1e12:.3f} pF, self {design_slice[4].self_capacitance * 1e12:.3f} pF, "
          f"load {design_slice[4].load * 1e12:.3f} pF, mux {mux['resistance']:.0f} Ohm a side")
    for r in comparison:
        print(f"channel 4 at ratio {r:g}: model {slot_model[r] * 1e6:.1f} uV, "
              f"transistors {transistor[r] * 1e6:.1f} uV")
    print(f"agree_uv = {agreement * 1e6:.2f}")
    for ch in (1, 2, 3, 4):
        print(f"settling_ch{ch}_uv = {prediction[ch] * 1e6:.2f}")
    print(f"settling_worst_uv = {max(prediction.values()) * 1e6:.2f}")
    for ch in (1, 2, 3, 4):
        ratio = smallest[ch]
        print(f"min_ratio_ch{ch} = {ratio if ratio is not None else -1:g}")
    print(f"inl_lsb = {max(inl.values()):.4f}")
    print(f"gain_error_mv = {max(gain_mv.values()):.3f}")
    print(f"mux_charge_mv = {abs(charge_mv):.3f}")
    print(f"droop_uv = {abs(droop_uv):.4f}")
    print(f"noise_uv = {noise['total_uv']:.1f}")

    summary = {
        "corner": corner,
        "slice": {k: float(v) for k, v in caps.items()},
        "mux": {k: float(v) for k, v in mux.items()},
        "design_ratio": design,
        "ota": {output: {f"{r:g}": vars(o) for r, o in by_ratio.items()} for output, by_ratio in otas.items()},
        "swing": {output: {f"{r:g}": points.tolist() for r, points in by_ratio.items()}
                  for output, by_ratio in swing.items()},
        "comparison": {f"{r:g}": {"model": slot_model[r], "transistors": transistor[r]} for r in comparison},
        "errors_by_ratio": {ch: {f"{r:g}": e for r, e in errors.items()} for ch, errors in errors_by_ratio.items()},
        "prediction": prediction,
        "smallest_ratio": smallest,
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
