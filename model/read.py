import math

WORD_BITS = 16
TRIM_CODES = 8

# kit matching coefficients for sg13_lv devices, threshold sigma times sqrt(W L), in V um.
# Taken from the ngspice mismatch parameters of the kit's SG13G2_dev model library (PSP 103.6),
# delvto_mm of sg13g2_lv_nmos and sg13g2_lv_pmos, which the library divides by sqrt(W L m) in um2.
THRESHOLD_MATCHING = {"nmos": 3.9e-3, "pmos": 2.2e-3}
# below a few mV the offset decides the read and the log law of the regeneration no longer holds
RESOLUTION_FLOOR_V = 0.005
READ_THRESHOLD_SHARE = 0.01
# a whole-macro read that returns a wrong word, or leaves a bit unmoved, has no access time and
# counts as an access error of 100 %
FAILED_READ_ERROR_PCT = 100.0


class ModelError(ValueError):
    pass


def finite(name, value, positive=False):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a number")
    if positive and value <= 0:
        raise ModelError(f"{name} is {value:g}, not positive")
    return float(value)


def access_time(start, sense_delay, resolution, output):
    """Clock to DOUT: clock to the delay line's start, its delay, the StrongARM's resolution and
    the output stage, in seconds."""
    parts = {"start": start, "sense_delay": sense_delay, "resolution": resolution, "output": output}
    return sum(finite(name, value, positive=True) for name, value in parts.items())


def curve(name, points):
    """Checked (x, y) points of a piecewise-linear curve, x rising."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ModelError(f"{name} needs at least two points")
    checked = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise ModelError(f"{name}: {point!r} is not an (x, y) pair")
        checked.append((finite(name, point[0]), finite(name, point[1])))
    if any(later[0] <= earlier[0] for earlier, later in zip(checked, checked[1:])):
        raise ModelError(f"{name}: x does not rise")
    return checked


def interpolate(points, x):
    """Value of a piecewise-linear curve at x, held flat beyond its ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def read_threshold(cell_current):
    """Word-line level at which the cell draws 1 % of its full read current."""
    points = curve("cell current", cell_current)
    target = READ_THRESHOLD_SHARE * max(current for _, current in points)
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 < target <= i1:
            return v0 + (v1 - v0) * (target - i0) / (i1 - i0)
    raise ModelError("the cell current never rises through its threshold share")


def split_origin(wordline, cell_current, precharge_release):
    """Time from the delay line's start at which the bitline starts to move.

    That is the word line crossing the read threshold at the far cell, or the precharge release
    if it comes later, because the precharge devices hold the bitlines up until then.
    """
    wave = curve("word line", wordline)
    threshold = read_threshold(cell_current)
    crossing = None
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if v0 < threshold <= v1:
            crossing = t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)
            break
    if crossing is None:
        raise ModelError("the word line never crosses the read threshold")
    return max(crossing, finite("precharge release", precharge_release))


def split(wordline, cell_current, capacitance, origin, sense_delay):
    """Bitline split at SAE, in volts.

    The cell current follows the word line as the footer turns on, so the charge is the integral
    of the current at the word line's level from the origin to SAE, taken over the word-line samples.
    """
    wave = curve("word line", wordline)
    points = curve("cell current", cell_current)
    capacitance = finite("bitline capacitance", capacitance, positive=True)
    origin = finite("split origin", origin)
    stop = finite("sense delay", sense_delay, positive=True)
    if stop <= origin:
        return 0.0
    times = [origin] + [t for t, _ in wave if origin < t < stop] + [stop]
    currents = [interpolate(points, interpolate(wave, t)) for t in times]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]))
    return charge / capacitance


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def column_failure(split_v, offset_mean, offset_sigma, noise_sigma):
    """Chance that one column reads wrong: the offset, centred on its systematic part, and the
    amplifier's own noise together exceed the split.

    The noise is an estimate, the input-referred noise of the amplifier held at its sampling-phase
    bias and integrated over the sampling window's band, since ngspice has no periodic noise analysis.
    """
    split_v = finite("split", split_v)
    offset = finite("offset sigma", offset_sigma, positive=True)
    noise = finite("noise sigma", noise_sigma)
    if noise < 0:
        raise ModelError(f"noise sigma is {noise:g}, negative")
    return q_function((split_v - abs(finite("offset mean", offset_mean))) / math.hypot(offset, noise))


def word_failure(column_probability, bits=WORD_BITS):
    p = finite("column failure", column_probability)
    if not 0 <= p <= 1:
        raise ModelError(f"column failure {p:g} is not a probability")
    return -math.expm1(bits * math.log1p(-p)) if p < 1 else 1.0


def device_sigma(kind, width, length):
    """Threshold sigma of one device, in volts, from the kit's matching coefficient."""
    if kind not in THRESHOLD_MATCHING:
        raise ModelError(f"no matching coefficient for '{kind}'")
    area = finite("width", width, positive=True) * finite("length", length, positive=True) * 1e12
    return THRESHOLD_MATCHING[kind] / math.sqrt(area)


def offset_sigma(groups):
    """Input offset sigma, in volts, from each device group's sensitivity.

    Each group is a set of matched fingers that share one gate and one drain: sensitivity is the
    input offset per volt of threshold shift on all of them together, count is the number of
    fingers, and kind, width and length are those of one finger. The fingers draw independently,
    so a group adds sensitivity squared times the finger sigma squared over the count.
    """
    if not groups:
        raise ModelError("no device groups")
    total = 0.0
    for group in groups:
        count = group["count"]
        if not isinstance(count, int) or count < 1:
            raise ModelError(f"group {group.get('name')} has {count!r} fingers")
        sigma = device_sigma(group["kind"], group["width"], group["length"])
        total += (finite("sensitivity", group["sensitivity"]) * sigma) ** 2 / count
    return math.sqrt(total)


def resolution_time(split_v, reference_split, reference_time, time_constant):
    """StrongARM decision time at a split, from one measured point and the regeneration constant."""
    split_v = finite("split", split_v, positive=True)
    reference = finite("reference split", reference_split, positive=True)
    return (finite("reference time", reference_time, positive=True)
            + finite("time constant", time_constant) * math.log(reference / split_v))


def regeneration_constant(small_split, small_time, large_split, large_time):
    """Regeneration time constant from decision times at two splits."""
    small = finite("small split", small_split, positive=True)
    large = finite("large split", large_split, positive=True)
    if not large > small:
        raise ModelError("the large split must exceed the small one")
    return (finite("small-split time", small_time) - finite("large-split time", large_time)) / math.log(large / small)


def predict(parameters, code):
    """Split, access, and column and word failure at one trim code, from one corner's parameters."""
    if code not in range(TRIM_CODES):
        raise ModelError(f"code {code!r} is not 0 to {TRIM_CODES - 1}")
    try:
        delay = parameters["sense_delay"][code]
        origin = split_origin(parameters["wordline"], parameters["cell_current"], parameters["precharge_release"])
        split_v = split(parameters["wordline"], parameters["cell_current"], parameters["bitline_capacitance"],
                        origin, delay)
        resolving = max(split_v, RESOLUTION_FLOOR_V)
        resolution = resolution_time(resolving, parameters["resolution_split"], parameters["resolution_time"],
                                     parameters["regeneration_constant"])
        access = access_time(parameters["start_delay"], delay, resolution, parameters["output_delay"])
        column = column_failure(split_v, parameters["offset_mean"], parameters["offset_sigma"],
                                parameters["noise_sigma"])
    except (KeyError, IndexError, TypeError) as error:
        raise ModelError(f"parameter missing: {error}") from None
    return {"code": code, "origin": origin, "split": split_v, "access": access, "resolution": resolution,
            "column_failure": column, "word_failure": word_failure(column)}


def error_percent(model, simulated):
    return abs(finite("model", model) - finite("simulated", simulated, positive=True)) / simulated * 100


def pair_error(pair):
    """Error of one (model, simulated) pair, where a read with no simulated access counts as failed."""
    model, simulated = pair
    return FAILED_READ_ERROR_PCT if simulated is None else error_percent(model, simulated)


def worst_error(pairs):
    """The largest error of (model, simulated) pairs, with the pair it came from."""
    if not pairs:
        raise ModelError("no access to compare")
    return max(((pair_error(pair), pair) for pair in pairs), key=lambda item: item[0])
