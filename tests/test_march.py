import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import march  # noqa: E402


def test_combine_adds_words_and_takes_the_power_down_part():
    results = {
        "march_checkerboard": {"words_correct": 16},
        "march_inverse": {"words_correct": 15},
        "march_retention": {"words_correct": 16, "retained_words": 16,
                            "vddp_before_wake_v": 0.02, "dout_pd_max_v": 0.001},
    }
    total = march.combine(results)
    assert total == {"words_correct": 47, "retained_words": 16, "vddp_before_wake_v": 0.02,
                     "dout_pd_max_v": 0.001}


def test_combine_without_a_power_down_fails():
    with pytest.raises(march.MarchError):
        march.combine({"march_checkerboard": {"words_correct": 16}, "march_inverse": {"words_correct": 16}})


def test_combine_with_two_power_downs_fails():
    part = {"words_correct": 16, "retained_words": 16, "vddp_before_wake_v": 0.0, "dout_pd_max_v": 0.0}
    with pytest.raises(march.MarchError):
        march.combine({"a": dict(part), "b": dict(part)})


def test_aborted_run_fails():
    text = "doAnalyses: TRAN:  Timestep too small; time = 3.7e-09\ntran simulation(s) aborted\n"
    with pytest.raises(march.MarchError):
        march.check_log(text)


def test_failed_measure_or_error_fails():
    for text in (" meas tran s_0_1 find v(dout1) at=80.000n failed!\n", "Error: no such vector v(x)\n"):
        with pytest.raises(march.MarchError):
            march.check_log(text)


def test_every_corner_has_a_cell_library():
    assert set(march.LIBRARIES) == {"tt", "ss", "ff", "sf", "fs"}
    assert march.LIBRARIES["ss"] == "slow" and march.LIBRARIES["ff"] == "fast"


def test_deck_takes_the_corner_library(tmp_path, monkeypatch):
    (tmp_path / "part.sp").write_text("title\n.include $ROOT/build/sequencer/sequencer_cosim_{library}.spice\n")
    monkeypatch.setattr(march, "DECKS", tmp_path)
    text = march.deck_text("part", "head.spice", "net.spice", "slow")
    assert "sequencer_cosim_slow.spice" in text and "{library}" not in text and "$ROOT" not in text
    assert text.splitlines()[:3] == ["title", ".include head.spice", ".include net.spice"]


def test_missing_deck_or_schedule_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(march, "DECKS", tmp_path)
    monkeypatch.setattr(march, "SCHEDULES", tmp_path)
    with pytest.raises(march.MarchError):
        march.deck_text("march_inverse", "h", "n", "typ")
    with pytest.raises(march.MarchError):
        march.schedule("march_inverse")


def test_parts_are_committed_decks_on_their_own_stimulus():
    for part in march.PARTS:
        text = march.filled_deck(part, march.deck_path(part, march.DECKS))
        assert f".include $ROOT/build/benches/{part}_pins.sp" in text
        assert f".include $ROOT/build/benches/{part}_start.sp" in text
        assert "sequencer_cosim_{library}.spice" in text
