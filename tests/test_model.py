import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_check  # noqa: E402
from model import read, table  # noqa: E402

NS = 1e-9


# word line high 0.1 ns after the start, cell current flat at 25 uA above 0.6 V
STEP_WORDLINE = [[0.0, 0.0], [0.1 * NS, 1.2], [2.0 * NS, 1.2]]
FLAT_CURRENT = [[0.0, 0.0], [0.6, 25e-6], [1.2, 25e-6]]
# word line rising 1 V in 1 ns, cell current 50 uA a volt
RAMP_WORDLINE = [[0.0, 0.0], [1.0 * NS, 1.0], [2.0 * NS, 1.0]]
LINEAR_CURRENT = [[0.0, 0.0], [1.0, 50e-6]]


def parameters():
    return {
        "cell_current": FLAT_CURRENT, "wordline": STEP_WORDLINE, "precharge_release": 0.2 * NS,
        "bitline_capacitance": 50e-15, "start_delay": 0.9 * NS,
        "sense_delay": [0.6 * NS + 0.1 * NS * code for code in range(8)],
        "resolution_split": 0.2, "resolution_time": 0.3 * NS, "regeneration_constant": 20e-12,
        "output_delay": 0.4 * NS, "offset_mean": 0.005, "offset_sigma": 0.009,
        "noise_sigma": 0.0004,
    }


# hand-worked cases

def test_split_is_current_times_window_over_capacitance():
    # 25 uA for 1 ns into 50 fF is 0.5 V
    assert read.split(STEP_WORDLINE, FLAT_CURRENT, 50e-15, 0.2 * NS, 1.2 * NS) == pytest.approx(0.5)


def test_split_follows_the_word_line_rise():
    # the current rises 50 uA in 1 ns, so 25 fC by 1 ns and 0.5 V on 50 fF, half of the full current's
    assert read.split(RAMP_WORDLINE, LINEAR_CURRENT, 50e-15, 0.0, 1.0 * NS) == pytest.approx(0.5)
    # from 0.5 ns the charge is 25 fC less 6.25 fC
    assert read.split(RAMP_WORDLINE, LINEAR_CURRENT, 50e-15, 0.5 * NS, 1.0 * NS) == pytest.approx(0.375)
    # on the flat top the full 50 uA flows, 0.5 ns of it adds 0.5 V
    assert read.split(RAMP_WORDLINE, LINEAR_CURRENT, 50e-15, 0.0, 1.5 * NS) == pytest.approx(1.0)


def test_split_counts_from_the_origin_not_from_sae():
    assert read.split(STEP_WORDLINE, FLAT_CURRENT, 50e-15, 1.2 * NS, 0.2 * NS) == 0.0


def test_read_threshold_at_one_percent_of_the_full_current():
    # 0.5 uA on a line from 0 at 0.5 V to 50 uA at 1 V
    assert read.read_threshold([[0.0, 0.0], [0.5, 0.0], [1.0, 50e-6]]) == pytest.approx(0.505)
    with pytest.raises(read.ModelError):
        read.read_threshold([[0.0, 0.0], [1.0, 0.0]])


def test_origin_is_the_later_of_threshold_and_precharge_release():
    # the ramp crosses the 0.01 V threshold at 10 ps
    assert read.split_origin(RAMP_WORDLINE, LINEAR_CURRENT, 0.0) == pytest.approx(0.01 * NS)
    assert read.split_origin(RAMP_WORDLINE, LINEAR_CURRENT, 0.3 * NS) == pytest.approx(0.3 * NS)
    with pytest.raises(read.ModelError):
        read.split_origin([[0.0, 0.0], [1.0 * NS, 0.005]], LINEAR_CURRENT, 0.0)


def test_garbled_curves_fail():
    for wordline in ([[0.0, 0.0]], [[0.0, 0.0], [0.0, 1.0]], [[0.0, 0.0], [1e-9, "1"]], [[0.0, 0.0], [1e-9]]):
        with pytest.raises(read.ModelError):
            read.split(wordline, FLAT_CURRENT, 50e-15, 0.0, 1.0 * NS)


def test_access_adds_the_four_steps():
    assert read.access_time(0.9 * NS, 0.6 * NS, 0.3 * NS, 0.4 * NS) == pytest.approx(2.2 * NS)


def test_predict_at_code_3():
    result = read.predict(parameters(), 3)
    # the precharge releases at 0.2 ns, after the word line's threshold, and 25 uA to 0.9 ns gives 350 mV on 50 fF
    assert result["origin"] == pytest.approx(0.2 * NS)
    assert result["split"] == pytest.approx(0.35)
    resolution = 0.3 * NS + 20e-12 * math.log(0.2 / 0.35)
    assert result["resolution"] == pytest.approx(resolution)
    assert result["access"] == pytest.approx(0.9 * NS + 0.9 * NS + resolution + 0.4 * NS)


def test_column_failure_subtracts_the_systematic_offset():
    # (50 - 5) mV over 9 mV is five sigma
    assert read.column_failure(0.05, 0.005, 0.009, 0.0) == pytest.approx(2.8665e-7, rel=1e-3)
    assert read.column_failure(0.05, -0.005, 0.009, 0.0) == pytest.approx(2.8665e-7, rel=1e-3)


def test_noise_adds_to_the_offset_in_quadrature():
    # 9 mV of offset and 12 mV of noise make 15 mV, so 45 mV is three sigma, in either order
    assert read.column_failure(0.05, 0.005, 0.009, 0.012) == pytest.approx(1.3499e-3, rel=1e-3)
    assert read.column_failure(0.05, 0.005, 0.012, 0.009) == pytest.approx(1.3499e-3, rel=1e-3)
    assert read.column_failure(0.05, 0.005, 0.009, 0.012) > read.column_failure(0.05, 0.005, 0.009, 0.0)


def test_word_failure_over_sixteen_columns():
    assert read.word_failure(0.01) == pytest.approx(1 - 0.99 ** 16)
    assert read.word_failure(0.0) == 0.0


def test_offset_sigma_from_one_finger_and_from_four():
    # 3.9 mV um over sqrt(1 um x 0.25 um) is 7.8 mV, and four fingers halve it
    one = {"name": "pair", "kind": "nmos", "count": 1, "width": 1e-6, "length": 0.25e-6, "sensitivity": 1.0}
    four = dict(one, count=4)
    assert read.offset_sigma([one]) == pytest.approx(7.8e-3)
    assert read.offset_sigma([four]) == pytest.approx(3.9e-3)
    assert read.offset_sigma([one, dict(one, sensitivity=-1.0)]) == pytest.approx(7.8e-3 * math.sqrt(2))


def test_pmos_takes_its_own_coefficient():
    group = {"name": "load", "kind": "pmos", "count": 1, "width": 1e-6, "length": 0.25e-6, "sensitivity": 0.5}
    assert read.offset_sigma([group]) == pytest.approx(0.5 * 4.4e-3)


def test_regeneration_constant_and_resolution():
    tau = read.regeneration_constant(0.05, 336e-12, 0.2, 304e-12)
    assert tau == pytest.approx(32e-12 / math.log(4))
    assert read.resolution_time(0.2 / math.e, 0.2, 304e-12, tau) == pytest.approx(304e-12 + tau)
    with pytest.raises(read.ModelError):
        read.regeneration_constant(0.2, 304e-12, 0.05, 336e-12)


# worst of several

def test_worst_error_in_both_orders():
    pairs = [(2.2 * NS, 2.0 * NS), (1.95 * NS, 2.0 * NS)]
    for ordered in (pairs, pairs[::-1]):
        error, pair = read.worst_error(ordered)
        assert error == pytest.approx(10.0)
        assert pair == (2.2 * NS, 2.0 * NS)


def test_failed_read_is_the_worst_in_both_orders():
    pairs = [(2.2 * NS, 2.0 * NS), (2.0 * NS, None)]
    for ordered in (pairs, pairs[::-1]):
        error, pair = read.worst_error(ordered)
        assert error == read.FAILED_READ_ERROR_PCT
        assert pair == (2.0 * NS, None)


def test_error_sign_does_not_matter():
    assert read.error_percent(1.8 * NS, 2.0 * NS) == pytest.approx(10.0)


# missing or garbled input

def test_missing_parameter_fails():
    values = parameters()
    del values["bitline_capacitance"]
    with pytest.raises(read.ModelError):
        read.predict(values, 3)


def test_garbled_parameter_fails():
    for name, value in (("bitline_capacitance", "50f"), ("start_delay", float("nan")), ("offset_sigma", 0.0),
                        ("precharge_release", None), ("noise_sigma", -1e-4), ("noise_sigma", "0.2m")):
        with pytest.raises(read.ModelError):
            read.predict(dict(parameters(), **{name: value}), 3)
    with pytest.raises(read.ModelError):
        read.predict(dict(parameters(), sense_delay=[0.6 * NS] * 3), 5)


def test_code_out_of_range_fails():
    with pytest.raises(read.ModelError):
        read.predict(parameters(), 8)


def test_empty_comparison_fails():
    with pytest.raises(read.ModelError):
        read.worst_error([])


def test_unknown_device_kind_fails():
    with pytest.raises(read.ModelError):
        read.device_sigma("nokit_nmos", 1e-6, 1e-6)


def test_parameter_table_without_a_corner_fails():
    with pytest.raises(read.ModelError):
        table.load(CASES / "model_parameters_missing_corner.json")


def test_garbled_parameter_table_fails():
    with pytest.raises(read.ModelError):
        table.load(CASES / "model_parameters_garbled.json")
    with pytest.raises(read.ModelError):
        table.load(CASES / "no_such_file.json")


# the bench's own parsing

def test_groups_found_in_the_extracted_sense_amplifier():
    text, fingers = model_check.shifted_sense_amp(model_check.subckt(
        (CASES / "model_sense_amp.spice").read_text(), "sense_amp"))
    assert fingers["input_left"] == [(1e-6, 0.3e-6)] * 2
    assert fingers["cross_n_right"] == [(0.5e-6, 0.25e-6)]
    assert "X5 left_out shift_cross_n_left left_inner VSS" in text
    assert "X4 tail tail tail" in text
    assert "Vshift_cross_p_right shift_cross_p_right left_out 0" in text


def test_sense_amplifier_with_a_group_missing_or_unmatched_fails():
    for case in ("model_sense_amp_missing_group.spice", "model_sense_amp_unmatched.spice"):
        with pytest.raises(model_check.BenchError):
            model_check.shifted_sense_amp(model_check.subckt((CASES / case).read_text(), "sense_amp"))
    with pytest.raises(model_check.BenchError):
        model_check.subckt((CASES / "model_sense_amp.spice").read_text(), "delay_line")


def test_twin_takes_the_turned_sensitivity():
    offsets = {"offset_baseline_mv": 5.0, "offset_input_left_mv": 25.0, "offset_cross_n_left_mv": 20.0,
               "offset_cross_p_left_mv": 3.5}
    fingers = {name: [(1e-6, 0.3e-6)] for name in model_check.GROUPS}
    groups = {group["name"]: group["sensitivity"] for group in model_check.offset_groups(offsets, fingers)}
    assert groups["input_left"] == pytest.approx(1.0)
    assert groups["input_right"] == pytest.approx(-1.0)
    assert groups["cross_n_left"] == pytest.approx(0.75)
    assert groups["cross_p_right"] == pytest.approx(0.075)


def test_echoed_figures(tmp_path):
    names = ["read_current_a", "bitline_f", "read_q_v"]
    shutil.copy(CASES / "model_column_log.txt", tmp_path / "run.log")
    assert model_check.echoed(tmp_path, names)["bitline_f"] == pytest.approx(3.63e-14)
    for case in ("model_column_log_garbled.txt", "model_column_log_missing.txt"):
        shutil.copy(CASES / case, tmp_path / "run.log")
        with pytest.raises(model_check.BenchError):
            model_check.echoed(tmp_path, names)


def test_cell_current_from_the_ramp(tmp_path):
    # 50 uA a volt on a ramp from 0 to 1.2 V between 2 and 7 ns
    shutil.copy(CASES / "model_cell_current.data", tmp_path / "cell_current.data")
    curve = dict(model_check.cell_current(tmp_path, 1.2))
    assert curve[0.6] == pytest.approx(30e-6)
    assert curve[1.2] == pytest.approx(60e-6)
    assert len(curve) == model_check.CURRENT_POINTS


def test_cell_current_from_a_short_or_missing_ramp_fails(tmp_path):
    shutil.copy(CASES / "model_cell_current_short_ramp.data", tmp_path / "cell_current.data")
    with pytest.raises(model_check.BenchError):
        model_check.cell_current(tmp_path, 1.2)
    with pytest.raises(model_check.WaveError):
        model_check.cell_current(tmp_path / "missing", 1.2)
