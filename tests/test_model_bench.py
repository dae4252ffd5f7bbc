"""The model runner's parsing, slice capacitances and comparison choices."""

from pathlib import Path

import pytest

from samux4 import model, model_bench
from samux4.model import ModelError

SLICE = Path(__file__).resolve().parent / "cases" / "model_slice.spice"

GROUPS = {"out_p": {"outp", "bot_p"}, "sum_p": {"sum_p"}, "out_n": {"outn", "bot_n"}, "sum_n": {"sum_n"}}
BOTTOMS = {"p": "bot_p", "n": "bot_n"}

# What the AC run would give for each source of the slice's capacitance deck, in fF
MEASURED_FF = {"vmim0": 200.0, "vmim1": 970.0, "vxmf1n_d": 3.0, "vxmf1n_s": 5.0, "vxmf2n_d": 6.0,
               "vxmf2n_s": 2.0, "vxmt1n_d": 4.0, "vxmt2n_s": 8.0}


def slice_lines():
    return model_bench.subcircuit(SLICE.read_text(), "sha")


# Values and tables

def test_value():
    for text, number in (("150f", 150e-15), ("2.5p", 2.5e-12), ("3n", 3e-9), ("4u", 4e-6), ("7m", 7e-3),
                         ("2.2P", 2.2e-12), ("1e-12", 1e-12), ("-5", -5.0)):
        assert model_bench.value(text) == pytest.approx(number, rel=1e-12, abs=0)
    for text in ("", "abc", "1.5x", "f", "1meg"):
        with pytest.raises(ModelError):
            model_bench.value(text)


def test_wire_loads():
    text = "\n".join([
        "cw_p2 p2 vss 60f",
        "cw_outn outn vss 45f",
        "CW_OUTP outp vss 50f",
        "cw_hold4n hold4n vss 12f",
        "cw_hold4p hold4p vss 15f",
    ])
    loads = model_bench.wire_loads(text)
    assert loads["out"] * 1e15 == pytest.approx(50.0)
    assert loads["hold"] * 1e15 == pytest.approx(15.0)
    with pytest.raises(ModelError):
        model_bench.wire_loads(text.replace("cw_hold4p", "* cw_hold4p"))
    with pytest.raises(ModelError):
        model_bench.wire_loads(text.replace("50f", "fifty"))


def test_numbers():
    text = "ota ratio 7 gm 1.5e-3 imax 2e-05\nnote\nota ratio 8.5 gm 2e-3 imax -3e-05\n"
    pattern = rf"^ota ratio {model_bench.NUMBER} gm {model_bench.NUMBER} imax {model_bench.NUMBER}"
    assert model_bench.numbers(text, pattern) == [(7.0, 1.5e-3, 2e-5), (8.5, 2e-3, -3e-5)]
    assert model_bench.numbers("note", pattern, required=False) == []
    with pytest.raises(ModelError):
        model_bench.numbers("note", pattern)


def test_table(tmp_path):
    path = tmp_path / "curve"
    path.write_text("v-sweep idiff\n-1.0e-01 2.0e-05\n0.0 1.0e-07\n1.0e-01 -2.0e-05\n")
    columns = model_bench.table(path, "v-sweep")
    assert sorted(columns) == ["idiff", "v-sweep"]
    assert list(columns["v-sweep"]) == [-0.1, 0.0, 0.1]
    assert list(columns["idiff"]) == [2e-5, 1e-7, -2e-5]
    with pytest.raises(ModelError):
        model_bench.table(tmp_path / "missing", "v-sweep")


@pytest.mark.parametrize("text", [
    "v-sweep idiff\n-0.1 2e-5\n0.0\n0.1 -2e-5\n",
    "v-sweep idiff\n-0.1 2e-5\n0.0 x\n0.1 -2e-5\n",
    "v-sweep idiff\n-0.1 2e-5\n0.0 nan\n0.1 -2e-5\n",
    "v-sweep idiff\n-0.1 2e-5\n0.1 -2e-5\n",
    "v-sweep\n-0.1\n0.0\n0.1\n",
    "v-sweep idiff frequency\n-0.1 2e-5\n0.0 0.0\n0.1 -2e-5\n",
])
def test_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "curve"
    path.write_text(text)
    with pytest.raises(ModelError):
        model_bench.table(path, "v-sweep")


def test_parameters_and_design_ratios():
    assert model_bench.parameters(["XM1", "W=10", "l=0.15", "MF=1"]) == {"w": "10", "l": "0.15", "mf": "1"}
    text = ".subckt bias_bank ibias out1 out2 vdd vss k1=9 K2=6.5\n.ends\n"
    assert model_bench.design_ratios(text) == {1: 9.0, 2: 6.5, 3: 6.5, 4: 6.5}
    with pytest.raises(ModelError):
        model_bench.design_ratios(".subckt bias_bank ibias out1 vdd vss k1=9\n.ends\n")


# The slice

def test_subcircuit():
    lines = slice_lines()
    assert lines[0].startswith(".subckt sha ")
    assert lines[-1] == ".ends"
    assert lines[1].endswith("nf=1  sa=0 sb=0 sd=0 mult=1 m=1")
    assert not any(line.startswith(("*", "+")) for line in lines)
    assert len(lines) == 22
    with pytest.raises(ModelError):
        model_bench.subcircuit(SLICE.read_text(), "sh")


def test_slice_nodes():
    groups, bottoms = model_bench.slice_nodes(slice_lines())
    assert groups == GROUPS
    assert bottoms == BOTTOMS


def test_slice_nodes_refuse_an_unclear_slice():
    lines = slice_lines()
    without_switch = [line for line in lines if not line.startswith("XMF1N")]
    second_switch = lines + ["XMF3N bot2_p p2 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10"]
    second_sum = lines + ["XCSN3 other_n bot_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"]
    for broken in (without_switch, second_switch, second_sum):
        with pytest.raises(ModelError):
            model_bench.slice_nodes(broken)


def test_capacitance_deck():
    deck, sources = model_bench.capacitance_deck(slice_lines(), GROUPS)
    assert sources == [
        ("Vmim0", ("mim", 10.0, 10.0)),
        ("Vmim1", ("mim", 22.0, 22.0)),
        ("VXMF1N_d", ("switch", "out_p", "bot_p")),
        ("VXMF1N_s", ("switch", "out_p", "outp")),
        ("VXMF2N_d", ("switch", "out_n", "outn")),
        ("VXMF2N_s", ("switch", "out_n", "bot_n")),
        ("VXMT1N_d", ("switch", "sum_p", "sum_p")),
        ("VXMT2N_s", ("switch", "sum_n", "sum_n")),
    ]
    assert {source.lower() for source, _ in sources} == set(MEASURED_FF)
    lines = deck.splitlines()
    assert "XMF1N_copy XMF1N_d vdd XMF1N_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 " \
           "sa=0 sb=0 sd=0 mult=1 m=1" in lines
    assert "XMT1N_copy XMT1N_d 0 XMT1N_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 m=1" in lines
    assert "VXMT1N_s XMT1N_s 0 0.8" in lines
    assert "Vmim1 mim1 0 0.8 ac 1" in lines


def test_slice_capacitances():
    lines = slice_lines()
    _, sources = model_bench.capacitance_deck(lines, GROUPS)
    measured = {name: c * 1e-15 for name, c in MEASURED_FF.items()}
    measured["sources"] = sources
    caps = model_bench.slice_capacitances(lines, GROUPS, BOTTOMS, measured)

    # p side: Cs 2 x 200 + 1 from outp to sum_p, sum 5 + 2 x 3 + 4, output 2 x 970 + 10 + 20 + 2 x 2 + 3 + 5
    # of which 20 + 3 on the bottom plate. n side: Cs 2 x 200, sum 2 x 3 + 9 + 8, output
    # 2 x 970 + 2 x 2 + 24 + 14 + 6 + 2 of which 24 + 2 on the bottom plate. C9 lies inside out_p.
    assert sorted(caps) == ["bottom", "output", "sampling", "sum"]
    assert caps["sampling"] * 1e15 == pytest.approx(400.5)
    assert caps["sum"] * 1e15 == pytest.approx(19.0)
    assert caps["output"] * 1e15 == pytest.approx(1986.0)
    assert caps["bottom"] * 1e15 == pytest.approx(24.5)


def test_build_slice():
    caps = {"sampling": 3e-12, "sum": 0.2e-12, "output": 2e-12, "bottom": 0.4e-12}
    ota = model.Ota(7, 0.4e-3, 20e-6, input_capacitance=0.3e-12, output_capacitance=0.5e-12)
    mux = {"c_sha": 0.06e-12, "c_load": 0.09e-12, "c_converter": 1e-12,
           "resistance_top": 400.0, "resistance_bottom": 250.0}
    wires = {"hold": 0.015e-12, "out": 0.05e-12}
    s = model_bench.build_slice(caps, ota, mux, wires)
    assert s.sampling * 1e12 == pytest.approx(3.0)
    assert s.sum_node * 1e12 == pytest.approx(0.5)
    assert s.output * 1e12 == pytest.approx(2.575)
    assert s.load * 1e12 == pytest.approx(1.14)
    assert s.bottom_plate * 1e12 == pytest.approx(0.4)
    assert s.mux_resistance == (400.0, 250.0)


# Comparison biases

def test_comparison_ratios():
    # 70 uV lies at 7.51 on the log line and rounds to 7.5, 100 uV lies at 7
    errors = {6: 200e-6, 7: 100e-6, 8: 50e-6, 9: 60e-6, 10: 12e-6}
    assert model_bench.comparison_ratios(errors, 8) == [7.5, 7.0]
    assert model_bench.comparison_ratios(dict(reversed(errors.items())), 8) == [7.5, 7.0]


def test_comparison_ratios_floor_and_steps():
    # a small design error is raised to the floors of 40 and 80 uV
    errors = {6: 160e-6, 7: 80e-6, 8: 10e-6}
    assert model_bench.comparison_ratios(errors, 8) == [7.25, 7.0]

    # a steep error keeps each bias a quarter step further below the design ratio
    errors = {6: 1e-3, 7: 900e-6, 8: 50e-6}
    assert model_bench.comparison_ratios(errors, 8) == [7.75, 7.5]


def test_comparison_ratios_need_two_biases():
    # both targets sit at the 200 uV ceiling, so they give one ratio
    with pytest.raises(ModelError):
        model_bench.comparison_ratios({5: 800e-6, 6: 210e-6, 7: 150e-6}, 7)


def test_check_range():
    transistor = {8: 60e-6, 7.5: 25e-6, 7: 250e-6, 6.5: 24e-6, 6: 260e-6}
    model_bench.check_range(1, transistor, [8, 7.5, 7])
    for ratios in ([8, 6.5], [6, 8]):
        with pytest.raises(ModelError):
            model_bench.check_range(4, transistor, ratios)
