from dataclasses import dataclass
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 100
SPAN_TOLERANCE = 0.01
RAIL_TOLERANCE = 0.1


class CurveError(ValueError):
    pass


@dataclass(frozen=True)
class Butterfly:
    """Two transfer curves of one cell, in volts.

    The first curve is QB read while Q is held, the second is Q read while
    QB is held. Both are plotted with Q on x and QB on y.
    """

    q_held: np.ndarray
    qb_read: np.ndarray
    qb_held: np.ndarray
    q_read: np.ndarray


@dataclass(frozen=True)
class Lobes:
    """Side of the largest square in each half of the butterfly, in volts.

    q_low is the half above the diagonal, where the cell stores Q low, and
    q_high the half below it. A lobe that has collapsed comes out negative,
    as minus the narrowest gap between the curves in its half.
    """

    q_low: float
    q_high: float


def _diagonal_form(q, qb, rising, name):
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.ndim != 1 or q.shape != qb.shape or q.size < 2:
        raise CurveError(f"{name}: needs two matching vectors of at least 2 points")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise CurveError(f"{name}: holds a value that is not finite")

    # a falling transfer curve crosses every line of unit slope exactly once
    offset = qb - q
    step = np.diff(offset)
    if not np.all(step > 0 if rising else step < 0):
        raise CurveError(f"{name}: is not a falling transfer curve")
    if not rising:
        offset, q = offset[::-1], q[::-1]
    return offset, q


def lobes(butterfly):
    """Largest square in each half, by rotating the axes 45 degrees.

    Along every line QB = Q + c the square that touches both curves has a
    side equal to the difference in Q of the two crossings. Both curves are
    piecewise linear in c, so the extremes lie on their vertices.
    """
    first_offset, first_q = _diagonal_form(
        butterfly.q_held, butterfly.qb_read, rising=False, name="curve with Q held")
    second_offset, second_q = _diagonal_form(
        butterfly.q_read, butterfly.qb_held, rising=True, name="curve with QB held")

    low = max(first_offset[0], second_offset[0])
    high = min(first_offset[-1], second_offset[-1])
    if not low <= 0 <= high:
        raise CurveError("the curves do not both cross the diagonal")

    offsets = np.concatenate((first_offset, second_offset, [low, 0.0, high]))
    offsets = np.unique(offsets[(offsets >= low) & (offsets <= high)])
    gap = np.interp(offsets, first_offset, first_q) - np.interp(offsets, second_offset, second_q)

    return Lobes(
        q_low=float(np.max(gap[offsets >= 0])),
        q_high=float(np.max(-gap[offsets <= 0])))


def read_snm(butterfly):
    lobe = lobes(butterfly)
    return min(lobe.q_low, lobe.q_high)


def write_margin(write_q_low, write_qb_low):
    """Worse write margin of the two directions, in volts.

    The margin is the side of the smallest square that fits between the
    write-mode curves in the half that held the old state, as defined in
    "A Fully Differential Read-Decoupled 7-T SRAM Cell to Reduce Dynamic
    Power Consumption" (S. Pal and S. Arif), section 3. That is minus the
    lobe of that half, so a write that leaves the old state stable comes
    out negative.
    """
    return min(-lobes(write_q_low).q_high, -lobes(write_qb_low).q_low)


def read_curves(path, supply):
    """Butterfly from a wrdata file with a single scale and vector names.

    The columns are the hold voltage, QB with Q held and Q with QB held.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise CurveError(f"{path}: is empty")

    # header
    names = lines[0].split()
    if len(names) != 3 or not names[1].endswith(".qb)") or not names[2].endswith(".q)"):
        raise CurveError(f"{path}: header {lines[0].strip()!r} does not name the hold, QB and Q columns")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric") from None
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise CurveError(f"{path}: line {number} does not hold 3 finite values")
        rows.append(values)
    if len(rows) < MINIMUM_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} are needed")
    held, qb_read, q_read = np.array(rows).T

    # sweep span and rails
    if not np.all(np.diff(held) > 0):
        raise CurveError(f"{path}: the hold voltage does not rise throughout")
    if abs(held[0]) > SPAN_TOLERANCE * supply or abs(held[-1] - supply) > SPAN_TOLERANCE * supply:
        raise CurveError(f"{path}: the sweep runs from {held[0]:g} to {held[-1]:g} V, not 0 to {supply:g} V")
    for read in (qb_read, q_read):
        if read.min() < -RAIL_TOLERANCE * supply or read.max() > (1 + RAIL_TOLERANCE) * supply:
            raise CurveError(f"{path}: a node voltage lies outside the rails")

    return Butterfly(q_held=held, qb_read=qb_read, qb_held=held, q_read=q_read)
