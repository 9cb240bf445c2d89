"""strobe_write's default arrival of load must be the latest one that select's SDC allows.

The strobe_write rows of signoff/mondra.toml judge the core with load at the deck's default
arrival, so a change to the SDC's load window that the deck does not follow would leave the rows
judging another arrival than the one the flow times.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow/select.sdc"
DECK = ROOT / "benches/blocks/strobe_write.sp"
UNITS = {"": 1e-9, "n": 1e-9, "p": 1e-12}


def sdc_value(text, name):
    found = re.findall(rf"^set {name} ([0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"flow/select.sdc sets {name} {len(found)} times")
    return float(found[0]) * 1e-9


def latest_arrival(sdc_text):
    """Latest arrival of load after clk_fs (s): the next lo_tx270 edge less the setup."""
    return 1e-9 - sdc_value(sdc_text, "d1_max") - sdc_value(sdc_text, "load_setup")


def deck_arrival(deck_text):
    found = re.findall(r"^\.param .*\bload_after_clk_fs=([0-9.]+)([np]?)\b", deck_text, re.M)
    if len(found) != 1:
        raise AssertionError(f"strobe_write.sp sets load_after_clk_fs {len(found)} times")
    value, unit = found[0]
    return float(value) * UNITS[unit]


def test_deck_takes_the_sdc_latest_arrival():
    assert deck_arrival(DECK.read_text()) == pytest.approx(latest_arrival(SDC.read_text()), abs=1e-12)


def test_a_looser_sdc_is_told_apart():
    looser = re.sub(r"^set load_setup [0-9.]+", "set load_setup 0.17", SDC.read_text(), flags=re.M)
    assert deck_arrival(DECK.read_text()) != pytest.approx(latest_arrival(looser), abs=1e-12)
