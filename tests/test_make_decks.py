import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_decks  # noqa: E402


def committed(name):
    return (make_decks.DECKS / f"{name}.sp").read_text()


def check(name, text, tmp_path):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    deck, saves = make_decks.MACRO_DECKS[name]()
    make_decks.check_deck(name, deck, saves, path)


@pytest.mark.parametrize("name", list(make_decks.MACRO_DECKS))
def test_every_committed_deck_matches_its_schedule(name, tmp_path):
    check(name, committed(name), tmp_path)


def test_continuation_lines_are_joined():
    assert make_decks.joined_lines("save v(a)\n+ v(b)\n+v(c)\ntran 1n 2n") == ["save v(a) v(b) v(c)", "tran 1n 2n"]


def test_stop_short_of_the_schedule_fails(tmp_path):
    text = committed("trim").replace("tran 0.1n 155.0n uic", "tran 0.1n 145.0n uic")
    with pytest.raises(make_decks.DeckError, match="stops at 145.0n"):
        check("trim", text, tmp_path)


def test_missing_stimulus_include_fails(tmp_path):
    text = committed("wakeup").replace(".include $ROOT/build/benches/wakeup_start.sp\n", "")
    with pytest.raises(make_decks.DeckError, match="wakeup_start.sp"):
        check("wakeup", text, tmp_path)


def test_another_decks_pins_fail(tmp_path):
    text = committed("trim").replace("trim_pins.sp", "wakeup_pins.sp")
    with pytest.raises(make_decks.DeckError, match="trim_pins.sp"):
        check("trim", text, tmp_path)


@pytest.mark.parametrize("command", ["save", "wrdata waves.data"])
def test_vector_missing_from_save_or_wrdata_fails(command, tmp_path):
    text = committed("energy").replace(f"{command} i(vsupply) ", f"{command} ", 1)
    with pytest.raises(make_decks.DeckError, match=command.split()[0]):
        check("energy", text, tmp_path)


def test_second_tran_fails(tmp_path):
    text = committed("leakage").replace(".endc", "tran 5n 10n\n.endc")
    with pytest.raises(make_decks.DeckError, match="more than one tran"):
        check("leakage", text, tmp_path)


def test_missing_deck_fails(tmp_path):
    deck, saves = make_decks.trim()
    with pytest.raises(make_decks.DeckError):
        make_decks.check_deck("trim", deck, saves, tmp_path / "trim.sp")
