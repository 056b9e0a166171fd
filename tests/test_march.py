import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import march  # noqa: E402

WALKING_LOG = """
Circuit: march, walking on the low rows
words_correct = 8
retained_words = 8
vddp_before_wake_v = 0.0123
dout_pd_max_v = 0.0004
"""


def test_figures_take_the_printed_values():
    values = march.figures(WALKING_LOG, march.needed("march_walking_low"))
    assert values == {"words_correct": 8, "retained_words": 8, "vddp_before_wake_v": 0.0123,
                      "dout_pd_max_v": 0.0004}


def test_combine_adds_words_and_keeps_the_worst_levels():
    results = {
        "march_checkerboard_low": {"words_correct": 8},
        "march_checkerboard_high": {"words_correct": 7},
        "march_walking_low": {"words_correct": 8, "retained_words": 8,
                              "vddp_before_wake_v": 0.02, "dout_pd_max_v": 0.001},
        "march_walking_high": {"words_correct": 6, "retained_words": 6,
                               "vddp_before_wake_v": 0.05, "dout_pd_max_v": 0.0005},
    }
    total = march.combine(results)
    assert total["words_correct"] == 29
    assert total["retained_words"] == 14
    assert total["vddp_before_wake_v"] == 0.05
    assert total["dout_pd_max_v"] == 0.001


def test_combine_worst_level_in_either_order():
    first = {"words_correct": 1, "retained_words": 1, "vddp_before_wake_v": 0.09, "dout_pd_max_v": 0.3}
    second = {"words_correct": 1, "retained_words": 1, "vddp_before_wake_v": 0.01, "dout_pd_max_v": 0.6}
    forward = march.combine({"march_walking_low": first, "march_walking_high": second})
    backward = march.combine({"march_walking_low": second, "march_walking_high": first})
    assert forward == backward
    assert forward["vddp_before_wake_v"] == 0.09 and forward["dout_pd_max_v"] == 0.6


def test_missing_figure_fails():
    with pytest.raises(march.MarchError):
        march.figures("words_correct = 8\n", march.needed("march_walking_low"))


def test_garbled_figure_fails():
    with pytest.raises(march.MarchError):
        march.figures("words_correct = eight\n", ["words_correct"])


def test_empty_log_fails():
    with pytest.raises(march.MarchError):
        march.figures("", ["words_correct"])


def test_aborted_run_fails():
    text = "doAnalyses: TRAN:  Timestep too small; time = 3.7e-09\ntran simulation(s) aborted\n"
    with pytest.raises(march.MarchError):
        march.check_log(text + "words_correct = 8\n")


def test_failed_measure_fails():
    with pytest.raises(march.MarchError):
        march.check_log(" meas tran s_0_1 find v(dout1) at=80.000n failed!\n")
