"""The slice bench's mux branch against branch 1 of the netlisted outmux."""

import re
from pathlib import Path

import pytest

from test_sha_hold import comparable, parse, renamed, subcircuit

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "outmux.spice"
BENCH = ROOT / "bench" / "slice.spice"

# branch 1's outp side, named as the bench's branch subcircuit names its nodes
BRANCH_NODES = {"in1p": "in", "outp": "out", "en1": "en", "en1b": "enb"}


def outmux_branch(text):
    return renamed(parse(subcircuit(text, "outmux")), lambda name: name.endswith("1p"), BRANCH_NODES)


def bench_branch(text):
    return parse(subcircuit(text, "branch"))


@pytest.fixture(scope="module")
def texts():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make netlists first")
    return NETLIST.read_text(), BENCH.read_text()


def test_bench_branch_equals_outmux(texts):
    netlist, bench = texts
    ours = comparable(bench_branch(bench))
    assert len(ours) == 4
    assert ours == comparable(outmux_branch(netlist))


def test_resized_dummy_is_caught(texts):
    netlist, bench = texts
    resized = bench.replace("W=8.3", "W=9", 1)
    assert resized != bench
    assert comparable(bench_branch(resized)) != comparable(outmux_branch(netlist))


def test_multiplied_device_is_caught(texts):
    netlist, bench = texts
    doubled = re.sub(r"^(XMDP .*? nf=1)", r"\1 m=2", bench, count=1, flags=re.M)
    assert doubled != bench
    assert comparable(bench_branch(doubled)) != comparable(outmux_branch(netlist))


def test_missing_multiplier_counts_as_one():
    plain = [("xm1", ["a", "b", "c", "d"], "nfet", {"w": "1", "l": "0.15"})]
    written = [("xm1", ["a", "b", "c", "d"], "nfet", {"w": "1", "l": "0.15", "mult": "1", "m": "1"})]
    assert comparable(plain) == comparable(written)


def test_missing_branch_fails():
    with pytest.raises(ValueError):
        bench_branch("* no branch here\n")
