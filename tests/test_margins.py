import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from measure import Butterfly, CurveError, lobes, read_curves, read_snm, write_margin  # noqa: E402

SUPPLY = 1.2
HELD = np.linspace(0.0, SUPPLY, 601)


def ramp(held, start, stop, high=SUPPLY, low=0.0):
    return np.interp(held, [start, stop], [high, low])


def ramp_butterfly(first, second, q_low_level=0.0, qb_low_level=0.0):
    return Butterfly(
        q_held=HELD, qb_read=ramp(HELD, *first, low=qb_low_level),
        qb_held=HELD, q_read=ramp(HELD, *second, low=q_low_level))


def step_butterfly(first, second):
    return Butterfly(
        q_held=np.array([0.0, first, first, SUPPLY]),
        qb_read=np.array([SUPPLY, SUPPLY, 0.0, 0.0]),
        qb_held=np.array([0.0, second, second, SUPPLY]),
        q_read=np.array([SUPPLY, SUPPLY, 0.0, 0.0]))


def transpose(butterfly):
    return Butterfly(
        q_held=butterfly.qb_held, qb_read=butterfly.q_read,
        qb_held=butterfly.q_held, q_read=butterfly.qb_read)


def write_q_low_case(read_start, read_stop, write_q_at_zero, write_q_zero_at):
    """Read curve of the QB side and write curve of the Q side, Q pulled low."""
    return Butterfly(
        q_held=HELD, qb_read=ramp(HELD, read_start, read_stop, low=0.2),
        qb_held=HELD, q_read=ramp(HELD, 0.0, write_q_zero_at, high=write_q_at_zero))


def write_file(path, butterfly, names=("v-sweep", "dc1.v(xcell.qb)", "dc2.v(xcell.q)")):
    rows = np.column_stack((butterfly.q_held, butterfly.qb_read, butterfly.q_read))
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# read butterfly, known squares

def test_step_lobes_are_the_rectangles():
    lobe = lobes(step_butterfly(0.5, 0.8))
    assert lobe.q_low == pytest.approx(0.4, abs=1e-9)
    assert lobe.q_high == pytest.approx(0.7, abs=1e-9)


def test_ramp_lobes():
    # squares [0, 0.3] x [0.9, 1.2] and [0.7, 1.2] x [0, 0.5]
    lobe = lobes(ramp_butterfly((0.3, 0.7), (0.5, 0.9)))
    assert lobe.q_low == pytest.approx(0.3, abs=1e-9)
    assert lobe.q_high == pytest.approx(0.5, abs=1e-9)


def test_transposed_plot_swaps_the_lobes():
    lobe = lobes(transpose(ramp_butterfly((0.3, 0.7), (0.5, 0.9))))
    assert lobe.q_low == pytest.approx(0.5, abs=1e-9)
    assert lobe.q_high == pytest.approx(0.3, abs=1e-9)


def test_symmetric_ramp_lobes_are_equal():
    lobe = lobes(ramp_butterfly((0.4, 0.8), (0.4, 0.8)))
    assert lobe.q_low == pytest.approx(0.4, abs=1e-9)
    assert lobe.q_high == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [((0.3, 0.7), (0.5, 0.9)), ((0.5, 0.9), (0.3, 0.7))])
def test_read_snm_takes_the_smaller_lobe(first, second):
    assert read_snm(ramp_butterfly(first, second)) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(0.5, 0.8, 0.4), (0.7, 0.4, 0.4), (0.6, 0.3, 0.3)])
def test_read_snm_of_step_inverters(first, second, expected):
    assert read_snm(step_butterfly(first, second)) == pytest.approx(expected, abs=1e-9)


def test_collapsed_lobe_is_negative():
    # the Q side never falls below 0.9 V while QB is under 0.5 V, so Q high is the only state
    butterfly = Butterfly(
        q_held=HELD, qb_read=ramp(HELD, 0.3, 0.7),
        qb_held=HELD, q_read=ramp(HELD, 0.5, 0.9, low=0.9))
    assert lobes(butterfly).q_low < 0
    assert read_snm(butterfly) < 0


def square_search(butterfly, points=1201):
    """Largest square below the Q-held curve and right of the QB-held curve."""
    def qb_of_q(q):
        return np.interp(q, butterfly.q_held, butterfly.qb_read)

    def q_of_qb(qb):
        return np.interp(qb, butterfly.qb_held, butterfly.q_read)

    sides = np.linspace(0.0, SUPPLY, 4 * points)
    best = 0.0
    for corner_qb in np.linspace(0.0, SUPPLY, points):
        corner_q = q_of_qb(corner_qb)
        fits = corner_qb + sides <= qb_of_q(corner_q + sides)
        count = len(sides) if fits.all() else int(np.argmin(fits))
        if count:
            best = max(best, sides[count - 1])
    return best


def test_smooth_curves_agree_with_a_square_search():
    def inverter(x, threshold, gain):
        return SUPPLY / 2 * (1 - np.tanh(gain * (x - threshold)))

    butterfly = Butterfly(
        q_held=HELD, qb_read=inverter(HELD, 0.55, 9.0),
        qb_held=HELD, q_read=inverter(HELD, 0.65, 6.0))
    assert lobes(butterfly).q_low == pytest.approx(square_search(butterfly), abs=2e-3)
    assert lobes(transpose(butterfly)).q_high == pytest.approx(square_search(butterfly), abs=2e-3)


# write-mode curves, known margins

def test_write_margin_of_a_ramp_pair():
    # gap at the diagonal, 22/35 - 3/20
    case = write_q_low_case(0.4, 0.8, 0.2, 0.6)
    assert -lobes(case).q_high == pytest.approx(67 / 140, abs=1e-9)


def test_failed_write_is_negative():
    # Q stays at 0.9 V until QB passes 0.2 V, so the old state keeps a lobe of 0.4/13 V
    case = Butterfly(
        q_held=HELD, qb_read=ramp(HELD, 0.4, 0.8, low=0.2),
        qb_held=HELD, q_read=np.interp(HELD, [0.0, 0.2, 0.6], [0.9, 0.9, 0.0]))
    assert -lobes(case).q_high == pytest.approx(-0.4 / 13, abs=1e-9)
    assert write_margin(case, transpose(case)) == pytest.approx(-0.4 / 13, abs=1e-9)


def test_write_margin_of_step_curves():
    butterfly = Butterfly(
        q_held=np.array([0.0, 0.55, 0.55, SUPPLY]), qb_read=np.array([SUPPLY, SUPPLY, 0.0, 0.0]),
        qb_held=np.array([0.0, SUPPLY]), q_read=np.array([0.15, 0.15]))
    assert write_margin(butterfly, transpose(butterfly)) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("weak_direction", ["q_low", "qb_low"])
def test_write_margin_takes_the_worse_direction(weak_direction):
    strong = write_q_low_case(0.4, 0.8, 0.2, 0.6)
    weak = write_q_low_case(0.3, 0.7, 0.2, 0.6)
    if weak_direction == "q_low":
        margin = write_margin(weak, transpose(strong))
    else:
        margin = write_margin(strong, transpose(weak))
    assert margin == pytest.approx(57 / 140, abs=1e-9)


# files and the post script

def test_file_round_trip(tmp_path):
    butterfly = ramp_butterfly((0.3, 0.7), (0.5, 0.9))
    write_file(tmp_path / "read.data", butterfly)
    assert read_snm(read_curves(tmp_path / "read.data", SUPPLY)) == pytest.approx(0.3, abs=1e-6)


def run_post(folder, supply=SUPPLY):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(supply))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "cell_margins_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def write_run(folder):
    write_file(folder / "read.data", ramp_butterfly((0.3, 0.7), (0.5, 0.9)))
    write_file(folder / "write_q_low.data", write_q_low_case(0.4, 0.8, 0.2, 0.6))
    write_file(folder / "write_qb_low.data", transpose(write_q_low_case(0.3, 0.7, 0.2, 0.6)))


def test_post_prints_both_figures(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["read_snm_mv = 300.0", "write_margin_mv = 407.1"]


@pytest.mark.parametrize("name", ["read.data", "write_q_low.data", "write_qb_low.data"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout
    assert name in result.stderr


def test_post_fails_without_its_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "cell_margins_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", sorted(path.name for path in CASES.glob("margins_*.data")))
def test_bad_files_are_refused(name):
    with pytest.raises(CurveError):
        read_curves(CASES / name, SUPPLY)


@pytest.mark.parametrize("name", ["margins_empty.data", "margins_garbled.data", "margins_short.data"])
def test_post_fails_on_a_bad_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / "write_q_low.data").write_bytes((CASES / name).read_bytes())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


def test_post_fails_on_a_rising_curve(tmp_path):
    write_run(tmp_path)
    butterfly = ramp_butterfly((0.3, 0.7), (0.5, 0.9))
    write_file(tmp_path / "read.data", Butterfly(
        butterfly.q_held, SUPPLY - butterfly.qb_read, butterfly.qb_held, butterfly.q_read))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout
    assert "read.data" in result.stderr


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(CurveError):
        read_curves(tmp_path / "read.data", SUPPLY)


def test_sweep_short_of_the_supply_is_refused(tmp_path):
    write_file(tmp_path / "read.data", ramp_butterfly((0.3, 0.7), (0.5, 0.9)))
    with pytest.raises(CurveError):
        read_curves(tmp_path / "read.data", 1.32)


def test_rising_curve_is_refused():
    butterfly = ramp_butterfly((0.3, 0.7), (0.5, 0.9))
    rising = Butterfly(butterfly.q_held, SUPPLY - butterfly.qb_read, butterfly.qb_held, butterfly.q_read)
    with pytest.raises(CurveError):
        lobes(rising)


def test_curves_apart_from_the_diagonal_are_refused():
    butterfly = Butterfly(
        q_held=HELD, qb_read=np.full_like(HELD, SUPPLY),
        qb_held=HELD[200:300], q_read=np.zeros(100))
    with pytest.raises(CurveError):
        lobes(butterfly)
