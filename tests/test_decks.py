import importlib.util
import re

import pytest

from fukal import loop_deck, oscillator
from fukal.corners import ROOT
from fukal.ngspice import LEAVES, PARENTS

HEADER = "/run/header.spice"
NETLIST = "/run/cells.spice"
LOCK = {"band": 7, "vtune": 0.8, "divider": {"xdiv.xpre.q2": 1.7}}


def load_div():
    spec = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def includes(text):
    return [line.split(None, 1)[1].strip() for line in text.splitlines()
            if re.match(r"\s*\.include\s", line, re.IGNORECASE)]


def leaf_files(text):
    """Leaves of spice/ that a deck includes itself, past the netlist that sign-off hands it."""
    leaves = {str(ROOT / "spice" / f"{leaf}.spice") for leaf in LEAVES}
    return [path for path in includes(text) if path in leaves]


def decks():
    div = load_div()
    pwl = [(0, 0), (1e-9, 1.8)]
    return {
        "div": div.deck(HEADER, NETLIST, 0, 1, "n31.txt"),
        "osc": oscillator.circuit(HEADER, NETLIST, 3, "0.8"),
        "loop operating point": loop_deck.pll_deck(HEADER, NETLIST, LOCK, pwl, 1e-6, True, "loop"),
        "loop transient": loop_deck.pll_deck(HEADER, NETLIST, LOCK, pwl, 1e-6, True, "loop",
                                             state={"tankp": 0.9, "tankn": 0.9}),
    }


# Every leaf, the drawn prescaler too, must come from the netlist
@pytest.mark.parametrize("name", list(decks()))
def test_deck_takes_leaves_from_the_netlist(name):
    text = decks()[name]
    assert NETLIST in includes(text)
    assert leaf_files(text) == []


def test_leaf_include_is_caught():
    text = f".include {NETLIST}\n.INCLUDE {ROOT / 'spice' / 'prescaler.spice'}\n"
    assert leaf_files(text) == [str(ROOT / "spice" / "prescaler.spice")]


@pytest.mark.parametrize("parent", PARENTS)
def test_parent_includes_nothing(parent):
    assert includes((ROOT / "spice" / f"{parent}.spice").read_text()) == []
