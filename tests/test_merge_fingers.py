"""Finger merging of the slice's flat netlist."""

import pytest

from samux4.merge_fingers import NetlistError, merge

FLAT = """* NGSPICE file created from sha.ext - technology: sky130A

.subckt cell a b c vdd vss
X0 a b c vss nfet ad=1 pd=4 as=0.5 ps=2 w=2 l=1
X1 c b a vss nfet ad=0.5 pd=2 as=1.5 ps=6 w=2 l=1
X2 a b c vss nfet ad=2.5 pd=10 as=0.5 ps=2 w=2 l=1
X3 a b c vss nfet ad=1 pd=4 as=1 ps=4 w=4 l=1
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_keep_their_own_area():
    merged = devices(merge(FLAT))
    assert merged["X0"] == "X0 a b c vss nfet ad=1.66667 pd=6.66667 as=0.5 ps=2 w=2 l=1 mult=3 m=3"
    assert "X1" not in merged and "X2" not in merged


def test_other_sizes_and_lines_stay():
    text = merge(FLAT)
    merged = devices(text)
    assert merged["X3"] == "X3 a b c vss nfet ad=1 pd=4 as=1 ps=4 w=4 l=1"
    assert merged["X4"] == "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert "C0 a vss 1.5f" in text.splitlines()
    assert text.splitlines()[2] == ".subckt cell a b c vdd vss"


def test_multiplied_device_is_refused():
    with pytest.raises(NetlistError):
        merge(FLAT.replace("w=4 l=1", "w=4 l=1 m=2"))
