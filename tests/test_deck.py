# ==============================================================================
# test_deck.py  known answers for the settled deck's initial-output guard
# ==============================================================================

import pytest

import deck
from measure import MeasureError

DECK = ".param vlogic=1.3 ic_vin=1.3 ic_vout=3.0 ic_vctrl=0.577\n"


def log(value):
    return f"some line\ninitial output {value}\nTotal analysis time (seconds) = 1.0\n"


def test_a_held_start_is_not_lost():
    assert deck.start_lost(DECK, log("3.0")) is None
    assert deck.start_lost(DECK, log("3.05")) is None
    assert deck.start_lost(DECK, log("2.95")) is None


def test_a_collapsed_start_is_lost():
    assert deck.start_lost(DECK, log("0.0001")) == pytest.approx(0.0001)


def test_half_the_start_is_lost():
    assert deck.start_lost(DECK, log("1.5")) == pytest.approx(1.5)


def test_a_start_off_either_way_is_lost():
    assert deck.start_lost(DECK, log("3.2")) == pytest.approx(3.2)
    assert deck.start_lost(DECK, log("2.8")) == pytest.approx(2.8)


def test_the_target_is_read_from_the_deck():
    other = DECK.replace("ic_vout=3.0", "ic_vout=1.5")
    assert deck.start_lost(other, log("1.5")) is None
    assert deck.start_lost(other, log("3.0")) == pytest.approx(3.0)


def test_a_deck_without_initial_conditions_is_not_judged():
    assert deck.start_lost(".param vlogic=1.2\n", "no such line\n") is None


def test_a_missing_initial_output_fails():
    with pytest.raises(MeasureError):
        deck.start_lost(DECK, "Total analysis time (seconds) = 1.0\n")


@pytest.mark.parametrize("garbled", ["abc", "nan", "3.0.1"])
def test_a_garbled_initial_output_fails(garbled):
    with pytest.raises(MeasureError):
        deck.start_lost(DECK, log(garbled))


def test_a_garbled_target_fails():
    with pytest.raises(MeasureError):
        deck.start_lost(DECK.replace("ic_vout=3.0", "ic_vout=three"), log("3.0"))


def test_the_lines_follow_the_first_tran():
    body = ".control\nstop when time > 3u\ntran 2n 6u\nlet x = 1\ntran 2n 9u\n.endc\n"
    held = deck.hold_start(body)
    lines = held.splitlines()
    at = lines.index("tran 2n 6u")
    assert lines[at + 1] == "let huia_vout_start = v(vout)[0]"
    assert lines[at + 2] == 'echo "initial output $&huia_vout_start"'
    assert held.count("initial output") == 1


def test_a_body_without_tran_fails():
    with pytest.raises(MeasureError):
        deck.hold_start(".control\necho nothing\n.endc\n")
