"""Bank ratios and bias currents as the benches take them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RATIOS = ROOT / "spice" / "bank_ratios.inc"
SYMBOL = ROOT / "xschem" / "bias_bank.sym"
DECKS = sorted((ROOT / "bench").glob("**/*.spice")) + [ROOT / "spice" / "samux4.spice"]


def ratio_parameters(text):
    found = dict(re.findall(r"\b(k[12])=([0-9.]+)", text))
    if set(found) != {"k1", "k2"}:
        raise ValueError(f"expected k1 and k2, found {sorted(found)}")
    return {name: float(value) for name, value in found.items()}


def current_sources(text):
    """Independent current sources as (name, rest of the line), continuation lines joined"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [(line.split()[0], line) for line in lines if re.match(r"I\w*\s", line)]


def typed_currents(text):
    """Bias sources (on an iref or ibias node) whose value is typed in, not taken from iref"""
    typed = []
    for name, line in current_sources(text):
        nodes = line.split()[1:3]
        value = " ".join(line.split()[3:])
        if any(n.lower().startswith(("iref", "ibias")) for n in nodes) and "{" not in value:
            typed.append(name)
    return typed


def test_include_equals_the_bank_defaults():
    symbol = re.search(r'^template="(.*)"$', SYMBOL.read_text(), re.M)
    assert symbol, "bias_bank.sym has no template"
    assert ratio_parameters(RATIOS.read_text()) == ratio_parameters(symbol.group(1))


def test_ratio_parameters_need_both():
    assert ratio_parameters(".param k1=14 k2=9") == {"k1": 14, "k2": 9}
    with pytest.raises(ValueError):
        ratio_parameters(".param k1=14")


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: str(p.relative_to(ROOT)))
def test_no_bias_current_is_typed_in(deck):
    assert typed_currents(deck.read_text()) == []


def test_typed_current_is_found():
    deck = ("Iref vdd iref PWL(0 0 200n {iref})\nIb ibias 0\n+ 100u\nIb2 ibias2 0 {k2*iref}\n"
            "Itest testp 0 1u\nIref2 vdd iref2 dc 10u\n")
    assert typed_currents(deck) == ["Ib", "Iref2"]
