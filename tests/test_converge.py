import pytest

from ktm import MeasureError
from ktm.converge import phase_change, variant

DECK = """title
.include header.spice
.include netlist.spice
.param tset=60n twin=200n
.control
op
tran 10p 260n 0 5p
wrdata out.txt vif
alterparam lopol=-1
reset
tran 10p 260n 0 5p
wrdata out_lo_reversed.txt vif
.endc
.end
"""


def test_base_is_unchanged():
    assert variant(DECK, "base") == DECK


def test_fine_halves_the_step_and_tightens_reltol():
    text = variant(DECK, "fine")
    assert text.count("tran 10p 260n 0 2.5p") == 2
    assert "0 5p" not in text
    lines = text.splitlines()
    assert lines[3] == ".option reltol=1e-5"
    assert lines[1:3] == [".include header.spice", ".include netlist.spice"]


def test_late_runs_both_passes_200_ns_past_the_deck():
    text = variant(DECK, "late")
    assert text.count("tran 10p 460n 0 5p") == 2


@pytest.mark.parametrize("deck", [DECK.replace("tran 10p 260n 0 5p\nwrdata out.txt", "tran 10p 260n 0 10p\nwrdata out.txt"),
                                  DECK + "tran 10p 260n 0 5p\n"])
def test_deck_without_two_passes_fails(deck):
    with pytest.raises(MeasureError, match="times"):
        variant(deck, "fine")


def test_phase_change_wraps():
    assert phase_change(complex(-1, 0.01), complex(-1, -0.01)) == pytest.approx(1.146, abs=1e-3)
    assert phase_change(complex(-1, -0.01), complex(-1, 0.01)) == pytest.approx(-1.146, abs=1e-3)
    assert phase_change(1j, 1) == pytest.approx(-90)


def test_fine_follows_the_deck_step():
    text = variant(DECK.replace("0 5p", "0 6p"), "fine")
    assert text.count("tran 10p 260n 0 3p") == 2
    assert variant(DECK.replace("0 5p", "0 6p"), "late").count("tran 10p 460n 0 6p") == 2


def test_late_follows_the_deck_stop_time():
    deck = DECK.replace("tset=60n", "tset=220n").replace("tran 10p 260n", "tran 10p 420n")
    assert variant(deck, "late").count("tran 10p 620n 0 5p") == 2
    assert variant(deck, "fine").count("tran 10p 420n 0 2.5p") == 2


def test_transient_that_is_not_numbers_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        variant(DECK.replace("tran 10p 260n", "tran 10p 2x0n"), "late")
