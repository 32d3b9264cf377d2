"""Sense amplifier offset bench, run in plain ngspice at the nominal tt corner."""

import re
from pathlib import Path

import pytest

import plain_ngspice
from plain_ngspice import edit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sa_offset.sp"

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def run_deck(tmp_path, text):
    return plain_ngspice.run_deck(tmp_path, text, timeout=120)


def offset_of(log):
    assert "Error" not in log, log[-2000:]
    values = FIGURE.findall(log)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def plant(text, side, volts):
    """A source in series with one sense amplifier input, positive towards the amplifier."""
    if side == "SD":
        text = edit(text, "xsense SD0 SDB0 ", "xsense SDP SDB0 ")
        source = f"Vplant SDP SD0 {volts}\n"
    else:
        text = edit(text, "xsense SD0 SDB0 ", "xsense SD0 SDBP ")
        source = f"Vplant SDBP SDB0 {volts}\n"
    return edit(text, "* sense block awake", source + "* sense block awake")


WIDER_BRACKET = "searched again over a wider bracket"
WHOLE_BRACKET = "searched again over the whole bracket"


@pytest.fixture(scope="module")
def nominal_log(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("nominal"), DECK.read_text())


@pytest.fixture(scope="module")
def nominal(nominal_log):
    return offset_of(nominal_log)


# known answers

def test_nominal_inside_search(nominal):
    assert -128 < nominal < 128


def test_second_state_searched_near_the_first(nominal_log):
    # seven trials for the first state, five for the second around its result
    assert WIDER_BRACKET not in nominal_log and WHOLE_BRACKET not in nominal_log
    assert len(re.findall(r"^trial ", nominal_log, re.M)) == 12


def test_planted_sd_reads_as_positive_offset(tmp_path, nominal):
    # 20 mV more on SD favours a read of 1, so the offset rises by about 20 mV
    shifted = offset_of(run_deck(tmp_path, plant(DECK.read_text(), "SD", "20m")))
    assert 14 < shifted - nominal < 24


def test_planted_sdb_reads_as_negative_offset(tmp_path, nominal):
    shifted = offset_of(run_deck(tmp_path, plant(DECK.read_text(), "SDB", "20m")))
    assert -24 < shifted - nominal < -14


def test_first_state_outside_its_span_searches_the_whole_bracket(tmp_path, nominal):
    # 90 mV more on SD puts the offset past the first state's 64 mV, so that state searches the
    # whole bracket, and the second finds it near the first state's result
    log = run_deck(tmp_path, plant(DECK.read_text(), "SD", "90m"))
    assert log.count(WHOLE_BRACKET) == 1 and "latch 0 reads 1 at -0.064 V" in log
    assert WIDER_BRACKET not in log
    assert offset_of(log) > 64
    assert 63 < offset_of(log) - nominal < 108


def latch_plant(text, volts, state):
    """A source in series with SD that acts only while the output latch of bit 0 holds state."""
    text = edit(text, "xsense SD0 SDB0 ", "xsense SDP SDB0 ")
    gain = float(volts) / 1.2
    control = "xsense.xb0.ql 0" if state == 1 else "VDDP xsense.xb0.ql"
    return edit(text, "* sense block awake", f"Eplant SDP SD0 {control} {gain:g}\n* sense block awake")


@pytest.mark.parametrize("state", [0, 1])
def test_worse_latch_state_is_reported(tmp_path, nominal, state):
    # 60 mV more on SD in one latch state only: that state's offset is the larger, in either order
    log = run_deck(tmp_path, latch_plant(DECK.read_text(), 0.06, state))
    assert f"latch {1 - state} offset" in log and f"latch {state} offset" in log
    # 60 mV apart, the second state misses the narrow bracket and searches the first state's
    assert WIDER_BRACKET in log and WHOLE_BRACKET not in log
    assert 54 < offset_of(log) - nominal < 64


# runs that must fail

def test_latch_that_does_not_take_its_state_fails(tmp_path):
    text = edit(DECK.read_text(), "Slatch xsense.xb0.ql ", "Slatch unconnected ")
    log = run_deck(tmp_path, edit(text, "Vlatch latch_level 0 0", "Vlatch latch_level 0 0\nRunconnected unconnected 0 1meg"))
    assert "Error: the output latch did not take state" in log
    assert not FIGURE.search(log)


def test_amplifier_that_never_fires_fails(tmp_path):
    text = edit(DECK.read_text(), "Vrwlr rwlr_src 0 PWL(0 0 2.5n 0 2.6n {vdd})", "Vrwlr rwlr_src 0 0")
    log = run_deck(tmp_path, text)
    assert "Error: the amplifier has not fired" in log
    assert not FIGURE.search(log)


def test_offset_outside_search_fails(tmp_path):
    log = run_deck(tmp_path, plant(DECK.read_text(), "SD", "200m"))
    assert "outside the search" in log
    assert not FIGURE.search(log)
