import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_decks  # noqa: E402


def committed(name):
    return make_decks.deck_text(name, make_decks.deck_path(name))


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


# energy patterns

def energy_cycles():
    """The energy deck's cycles, each with the word its row held before it, from the power-up checkerboard."""
    deck, saves = make_decks.energy()
    held = {row: make_decks.checkerboard(row) for row in range(make_decks.ROWS)}
    cycles = []
    for cycle in deck.host.cycles:
        before = held[cycle["addr"]]
        if cycle["en"] and cycle["we"]:
            held[cycle["addr"]] = cycle["din"]
        cycles.append(dict(cycle, held=before))
    return deck, saves, cycles


def index_at(edge_ns):
    return round((edge_ns - make_decks.st.FIRST_EDGE_NS) / make_decks.st.PERIOD_NS)


def bits(word):
    return bin(word).count("1")


def test_packet_writes_flip_their_rows_and_move_din_and_address_each_time():
    deck, _, cycles = energy_cycles()
    pattern = deck.extra["patterns"]["four_rows"]
    assert [write["row"] for write in pattern["writes"]] == list(make_decks.ENERGY_ROWS)
    first = index_at(pattern["writes"][0]["edge_ns"])
    # the warm-up write before the window goes to a row outside the measured ones
    assert cycles[first - 1]["addr"] not in make_decks.ENERGY_ROWS and cycles[first - 1]["we"]
    for write in pattern["writes"]:
        index = index_at(write["edge_ns"])
        cycle, before = cycles[index], cycles[index - 1]
        assert cycle["en"] and cycle["we"] and cycle["addr"] == write["row"] and cycle["din"] == write["word"]
        assert write["word"] == cycle["held"] ^ make_decks.MASK
        assert cycle["din"] ^ before["din"] == make_decks.MASK
        assert 2 <= bits(cycle["addr"] ^ before["addr"]) <= 4
    # inputs move 0.3 ns after an edge, so the window also holds the move into the next cycle
    last = index_at(pattern["writes"][-1]["edge_ns"])
    assert cycles[last + 1]["din"] ^ cycles[last]["din"] == make_decks.MASK
    assert 2 <= bits(cycles[last + 1]["addr"] ^ cycles[last]["addr"]) <= 4
    assert pattern["window_ns"] == [pattern["writes"][0]["edge_ns"], pattern["writes"][-1]["edge_ns"] + 10.0]


def test_one_row_writes_flip_every_cell_and_toggle_din_into_and_out_of_the_window():
    deck, _, cycles = energy_cycles()
    pattern = deck.extra["patterns"]["one_row"]
    indices = [index_at(write["edge_ns"]) for write in pattern["writes"]]
    assert all(cycles[index]["addr"] == make_decks.ENERGY_ROW for index in indices)
    for index in indices + [indices[-1] + 1]:
        assert cycles[index]["din"] ^ cycles[index - 1]["din"] == make_decks.MASK
    for index in indices:
        assert cycles[index]["din"] == cycles[index]["held"] ^ make_decks.MASK


def test_energy_reads_follow_both_patterns_and_save_every_written_row():
    deck, saves, _ = energy_cycles()
    windows = [pattern["window_ns"] for pattern in deck.extra["patterns"].values()]
    read_start, _ = deck.extra["read_window_ns"]
    assert all(stop <= read_start for _, stop in windows)
    for pattern in deck.extra["patterns"].values():
        for write in pattern["writes"]:
            assert f"v(xsram.xarray.xcol15.xcell{write['row']}.q)" in saves


def test_energy_pattern_without_a_row_saved_fails(tmp_path):
    text = committed("energy").replace(" v(xsram.xarray.xcol15.xcell12.q)", "")
    with pytest.raises(make_decks.DeckError, match="save"):
        check("energy", text, tmp_path)


# march parts

@pytest.mark.parametrize("name,pattern", [("march_checkerboard", make_decks.checkerboard),
                                          ("march_inverse", make_decks.inverse)])
def test_pattern_part_writes_every_row_over_its_inverse_and_reads_it(name, pattern):
    deck, saves = make_decks.MACRO_DECKS[name]()
    writes = [cycle for cycle in deck.host.cycles if cycle["en"] and cycle["we"]]
    assert [cycle["addr"] for cycle in writes] == list(range(make_decks.ROWS))
    assert all(cycle["din"] == pattern(cycle["addr"]) == deck.start(cycle["addr"]) ^ make_decks.MASK
               for cycle in writes)
    assert [read["word"] for read in deck.reads] == [pattern(row) for row in range(make_decks.ROWS)]


def test_march_parts_read_the_three_patterns():
    sys.path.insert(0, str(make_decks.DECKS))
    import march

    words = [read["word"] for part in march.PARTS for read in make_decks.MACRO_DECKS[part]()[0].reads]
    expected = [make_decks.checkerboard(row) for row in range(make_decks.ROWS)] + \
        [make_decks.inverse(row) for row in range(make_decks.ROWS)] + \
        [make_decks.walking_one(row) for row in range(make_decks.ROWS)]
    assert words == expected
