"""The pad bench's input T-switch against the p side of the netlisted sha's."""

from pathlib import Path

import pytest

from test_sha_hold import comparable, parse, renamed, subcircuit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "sha.spice"
BENCH = ROOT / "bench" / "pad.spice"

SWITCH_NAMES = ("xmi1n", "xmi1p", "xmi3n", "xmi3p", "xms1n")
SWITCH_NODES = {"bottom_p": "bottom", "mid_p": "mid", "inp": "inp"}


def sha_switches(text):
    return renamed(parse(subcircuit(text, "sha")), lambda name: name in SWITCH_NAMES, SWITCH_NODES)


def bench_switches(text):
    return parse(subcircuit(text, "input_switch"))


@pytest.fixture(scope="module")
def texts():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make netlists first")
    return NETLIST.read_text(), BENCH.read_text()


def test_bench_switches_equal_the_sha(texts):
    netlist, bench = texts
    ours = comparable(bench_switches(bench))
    assert len(ours) == len(SWITCH_NAMES)
    assert ours == comparable(sha_switches(netlist))


@pytest.mark.parametrize("old, new", [("W=10", "W=12"), ("L=0.15", "L=0.18"), ("mult=1 m=1", "mult=2 m=2")])
def test_resized_switch_is_caught(texts, old, new):
    netlist, bench = texts
    changed = bench.replace(old, new, 1)
    assert changed != bench
    assert comparable(bench_switches(changed)) != comparable(sha_switches(netlist))


def test_swapped_gate_is_caught(texts):
    netlist, bench = texts
    changed = bench.replace("XMI1N mid p1 ", "XMI1N mid p1b ", 1)
    assert changed != bench
    assert comparable(bench_switches(changed)) != comparable(sha_switches(netlist))


def test_shunt_to_the_wrong_rail_is_caught(texts):
    netlist, bench = texts
    changed = bench.replace("XMS1N mid p1b vss ", "XMS1N mid p1b vdd ", 1)
    assert changed != bench
    assert comparable(bench_switches(changed)) != comparable(sha_switches(netlist))
