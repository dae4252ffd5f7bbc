"""The slice's own extraction against signoff's flat extraction, net by net."""

import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from samux4.model_bench import value
from test_sha_hold import logical_lines

ROOT = Path(__file__).resolve().parent.parent
OURS = ROOT / "build" / "layout" / "sha_extracted.spice"
CONFIG = ROOT / "signoff" / "sha.toml"
FLAT_CONFIG = ROOT / "build" / "extraction_test" / "sha_flat.toml"
FLAT = ROOT / "build" / "extracted" / "sha.spice"

GROUND = "vss"
TOLERANCE = 0.02
SMALLEST_FF = 1.0


class MatchError(Exception):
    pass


def read_netlist(text):
    """Ports, devices and capacitors of the one subcircuit in a netlist."""
    ports, devices, capacitors = None, [], []
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            ports = [p.lower() for p in fields[2:] if "=" not in p]
        elif fields[0][0] in "cC":
            capacitors.append((fields[1].lower(), fields[2].lower(), value(fields[3])))
        elif fields[0][0] in "xX":
            words = [f for f in fields if "=" not in f]
            params = {k.lower(): float(v) for k, v in (f.split("=", 1) for f in fields if "=" in f)}
            devices.append(([n.lower() for n in words[1:-1]], words[-1].lower(), params))
        elif not fields[0].lower().startswith(".ends"):
            raise MatchError(f"unparsed line: {line}")
    if ports is None:
        raise MatchError("no .subckt in the netlist")
    return ports, devices, capacitors


def ground_capacitance(capacitors):
    total = defaultdict(float)
    for first, second, value in capacitors:
        if second == GROUND and first != GROUND:
            total[first] += value
        elif first == GROUND and second != GROUND:
            total[second] += value
    return total


def junction_area(devices):
    """Sum of junction area times m on each net, drains with ad and sources with as."""
    total = defaultdict(float)
    for nodes, model, params in devices:
        if "fet" not in model:
            continue
        multiple = params.get("m", 1.0)
        total[nodes[0]] += params.get("ad", 0.0) * multiple
        total[nodes[2]] += params.get("as", 0.0) * multiple
    return total


def terminals(devices):
    """Each net's device terminals as (model, w, l, role, other terminals' nets).

    Drain and source are one set, because Magic may write a finger either way round.
    """
    found = defaultdict(list)
    for nodes, model, params in devices:
        size = (model, params.get("w"), params.get("l"))
        if "fet" in model:
            drain, gate, source, bulk = nodes
            channel = frozenset((drain, source))
            found[gate].append((size, "g", (channel, bulk)))
            found[bulk].append((size, "b", (channel, gate)))
            found[drain].append((size, "sd", (gate, source, bulk)))
            found[source].append((size, "sd", (gate, drain, bulk)))
        else:
            for index, node in enumerate(nodes):
                found[node].append((size, f"t{index}", tuple(nodes[:index] + nodes[index + 1:])))
    return found


def signature(entries, names):
    """A net's terminals with every neighbour named as matched so far (None if not yet)."""
    def named(item):
        if isinstance(item, frozenset):
            return frozenset(names.get(net) for net in item)
        return names.get(item)
    return frozenset((size, role, tuple(named(item) for item in others)) for size, role, others in entries)


def match_nets(ours, theirs):
    """Our nets against theirs, from the ports outwards through device terminals."""
    our_ports, our_devices, _ = ours
    their_ports, their_devices, _ = theirs
    if our_ports != their_ports:
        raise MatchError(f"ports differ: {our_ports} against {their_ports}")
    mine, other = terminals(our_devices), terminals(their_devices)
    our_names = {p: p for p in our_ports}
    their_names = {p: p for p in their_ports}
    while True:
        ours_left = [net for net in mine if net not in our_names]
        theirs_left = [net for net in other if net not in their_names]
        by_signature = defaultdict(list)
        for net in theirs_left:
            by_signature[signature(other[net], their_names)].append(net)
        progress = False
        for net in ours_left:
            candidates = by_signature.get(signature(mine[net], our_names), [])
            if len(candidates) == 1 and candidates[0] not in their_names:
                our_names[net] = their_names[candidates[0]] = candidates[0]
                progress = True
        if not progress:
            break
    unmatched = [net for net in mine if net not in our_names]
    if unmatched:
        raise MatchError(f"nets without a match in the flat netlist: {sorted(unmatched)}")
    return our_names


def differences(ours, theirs):
    """Nets whose junction area or capacitance to ground differs by more than 2%."""
    names = match_nets(ours, theirs)
    our_area, their_area = junction_area(ours[1]), junction_area(theirs[1])
    our_cap, their_cap = ground_capacitance(ours[2]), ground_capacitance(theirs[2])
    unnamed = [net for net, value in our_cap.items() if value > SMALLEST_FF * 1e-15 and net not in names]
    if unnamed:
        raise MatchError(f"nets above {SMALLEST_FF} fF to ground without a match: {sorted(unnamed)}")
    found = []
    for net, name in sorted(names.items()):
        if name == GROUND or max(our_cap[net], their_cap[name]) <= SMALLEST_FF * 1e-15:
            continue
        for what, mine, other in (("junction area um2", our_area[net], their_area[name]),
                                  ("capacitance to ground fF", our_cap[net] * 1e15, their_cap[name] * 1e15)):
            if abs(mine - other) > TOLERANCE * abs(other) or (other == 0 and mine != 0):
                found.append(f"{name}: {what} {mine:.4g} against {other:.4g}")
    return found


@pytest.fixture(scope="module")
def netlists():
    if not OURS.exists():
        pytest.fail(f"{OURS.relative_to(ROOT)} is missing: run make extract first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")

    # signoff extracts flat only where the cell has no netlist of its own
    text = CONFIG.read_text()
    copy = re.sub(r"^extracted\s*=.*\n", "", text, flags=re.M)
    if copy == text:
        pytest.fail(f"no extracted key in {CONFIG.relative_to(ROOT)}")
    FLAT_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    FLAT_CONFIG.write_text(copy)
    FLAT.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "extract", str(FLAT_CONFIG.relative_to(ROOT)), "sha"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not FLAT.exists():
        pytest.fail(f"signoff extract gave no {FLAT.relative_to(ROOT)} (exit {run.returncode}):\n"
                    f"{run.stdout}{run.stderr}")
    return read_netlist(OURS.read_text()), read_netlist(FLAT.read_text())


def test_every_net_matches_flat_extraction(netlists):
    ours, theirs = netlists
    assert differences(ours, theirs) == []


def test_sum_nodes_and_outputs_are_compared(netlists):
    ours, theirs = netlists
    names = match_nets(ours, theirs)
    capacitance = ground_capacitance(theirs[2])
    compared = {name for name in names.values() if capacitance[name] > SMALLEST_FF * 1e-15}
    assert {"outp", "outn", "sum_p", "sum_n"} <= compared


# known answers, and slips that the comparison must see
FLAT_EXAMPLE = """.subckt cell a b vdd vss
X1 a b mid vss nfet ad=1 pd=4 as=0.5 ps=2 w=2 l=1
X2 mid b a vss nfet ad=0.5 pd=2 as=1 ps=4 w=2 l=1
X3 mid a vss vss nfet ad=0.5 pd=2 as=0.5 ps=2 w=1 l=1
C1 a vss 10f
C2 mid vss 4f
C3 mid vss 1f
C4 a b 3f
.ends
"""

MERGED_EXAMPLE = """.subckt cell a b vdd vss
X1 a b n7 vss nfet ad=1 pd=4 as=0.5 ps=2 w=2 l=1 mult=2 m=2
X3 n7 a vss vss nfet ad=0.5 pd=2 as=0.5 ps=2 w=1 l=1
C1 a vss 0.01p
C2 n7 vss 5f
.ends
"""


def test_known_answer_matches():
    assert differences(read_netlist(MERGED_EXAMPLE), read_netlist(FLAT_EXAMPLE)) == []
    assert junction_area(read_netlist(MERGED_EXAMPLE)[1])["a"] == pytest.approx(2.0, abs=0)


def test_area_times_m_is_caught():
    whole = MERGED_EXAMPLE.replace("ad=1 pd=4", "ad=2 pd=8")
    assert differences(read_netlist(whole), read_netlist(FLAT_EXAMPLE)) == ["a: junction area um2 4 against 2"]


def test_lost_capacitance_is_caught():
    lost = MERGED_EXAMPLE.replace("C2 n7 vss 5f", "C2 n7 vss 4.8f")
    assert differences(read_netlist(lost), read_netlist(FLAT_EXAMPLE)) == ["mid: capacitance to ground fF 4.8 against 5"]


def test_unmatched_net_fails():
    rewired = MERGED_EXAMPLE.replace("X3 n7 a vss", "X3 n7 b vss")
    with pytest.raises(MatchError):
        differences(read_netlist(rewired), read_netlist(FLAT_EXAMPLE))
