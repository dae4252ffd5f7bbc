"""The loop and noise benches' copy of the SHA hold network against the netlisted sha."""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "sha.spice"
COPY = ROOT / "bench" / "sha_hold.inc"

# The copy runs the sha at top level with vss on ground, and breaks the
# loop at the OTA's outputs.
NODE_MAP = {"vss": "0"}
OTA_OUTPUT_MAP = {"outp": "outp_ota", "outn": "outn_ota"}
NODE_COUNT = {"ota": 9, "cmfb": 8}
JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def evaluate(expression, params):
    """A size, or one of xschem's junction formulas in W and nf."""
    text = expression.strip("'\"")
    names = {"int": int, "W": params["w"], "nf": params.get("nf", 1)}
    return float(eval(text, {"__builtins__": {}}, names))


def parse(text):
    """Devices of one netlist as {kind: [(nodes, model, params)]}, subcircuit lines left out."""
    devices = []
    for line in logical_lines(text):
        if line[0] not in "xX" or line.lower().startswith(".subckt"):
            continue
        fields = re.findall(r"\S+='[^']*'|\S+", line)
        words = [f for f in fields if "=" not in f]
        params = {}
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = value
        name, *nodes, model = words
        devices.append((name.lower(), [n.lower() for n in nodes], model.lower(), params))
    return devices


def normalised(device, in_copy):
    name, nodes, model, params = device
    if model in NODE_COUNT:
        if len(nodes) != NODE_COUNT[model]:
            raise ValueError(f"{name}: {len(nodes)} nodes on a {model}")
        if model == "ota" and not in_copy:
            nodes = [OTA_OUTPUT_MAP.get(n, n) for n in nodes]
    if not in_copy:
        nodes = [NODE_MAP.get(n, n) for n in nodes]
    sizes = {}
    for key, value in params.items():
        if key in ("w", "l", "nf", "mf", "m", "mult"):
            sizes[key] = float(value)
    numeric = {k: float(v) for k, v in sizes.items()}
    for key in JUNCTION:
        if key in params:
            sizes[key] = evaluate(params[key], numeric)
    return model, tuple(nodes), sizes


def differences(netlist_text, copy_text):
    """Every device of the netlisted sha that the copy lacks or changes."""
    netlist = [normalised(d, False) for d in parse(netlist_text)]
    copy = [normalised(d, True) for d in parse(copy_text)]
    missing = []
    for model, nodes, sizes in netlist:
        match = [c for c in copy if c[0] == model and c[1] == nodes]
        if not match:
            missing.append(f"{model} on {' '.join(nodes)}: no device of that model on those nodes")
            continue
        _, _, copy_sizes = match[0]
        for key, value in sizes.items():
            if key not in copy_sizes:
                if key in ("mult", "mf", "m") and value == 1:
                    continue
                missing.append(f"{model} on {' '.join(nodes)}: {key} missing")
            elif not math.isclose(value, copy_sizes[key], rel_tol=1e-3):
                missing.append(f"{model} on {' '.join(nodes)}: {key} {copy_sizes[key]} against {value}")
        copy.remove(match[0])
    return missing


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no .subckt {name} in the text")
    return match.group(0)


def sha_subcircuit(text):
    return subcircuit(text, "sha")


def renamed(devices, keep, nodes):
    """The devices that keep accepts by name, with their nodes renamed"""
    return [(name, [nodes.get(n, n) for n in pins], model, params)
            for name, pins, model, params in devices if keep(name)]


def comparable(devices):
    """Model, nodes and sizes of each device, sorted; a missing mult or m counts as 1"""
    rows = []
    for device in devices:
        model, nodes, sizes = normalised(device, True)
        sizes = {"mult": 1.0, "m": 1.0, **sizes}
        rows.append((model, nodes, tuple(sorted((k, round(v, 4)) for k, v in sizes.items()))))
    return sorted(rows)


def hold_network(text):
    """The copy's devices from the OTA instance to the DC helpers."""
    start = text.lower().index("xota ")
    end = text.lower().index("* dc paths")
    return text[start:end]


@pytest.fixture(scope="module")
def texts():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make netlists first")
    return sha_subcircuit(NETLIST.read_text()), hold_network(COPY.read_text())


def test_copy_equals_netlist(texts):
    netlist, copy = texts
    assert differences(netlist, copy) == []


def test_every_device_compared(texts):
    netlist, copy = texts
    assert len(parse(netlist)) == len(parse(copy)) >= 20


def test_resized_device_is_caught(texts):
    netlist, copy = texts
    resized = re.sub(r"^(XCSP1 .*?)W=19\.2", r"\1W=19.0", copy, count=1, flags=re.M)
    assert resized != copy
    assert any("w 19.0" in line for line in differences(netlist, resized))


def test_moved_connection_is_caught(texts):
    netlist, copy = texts
    moved = re.sub(r"^(XMF1N) bottom_p p2 outp", r"\1 bottom_p p2 outn", copy, count=1, flags=re.M)
    assert moved != copy
    assert differences(netlist, moved)


def test_changed_model_is_caught(texts):
    netlist, copy = texts
    changed = re.sub(r"^(XMT1N .*?)nfet_01v8_lvt", r"\1nfet_01v8", copy, count=1, flags=re.M)
    assert changed != copy
    assert differences(netlist, changed)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        sha_subcircuit("* nothing here\n")
