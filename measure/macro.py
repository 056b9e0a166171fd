from dataclasses import dataclass

from .waves import WaveError

WORD_BITS = 16
# a word counts as retained only when the periphery was really off
VDDP_OFF_V = 0.1
# and every output stayed below this share of VDD in power-down
DOUT_LOW_SHARE = 0.1
# outputs settle low this long after the power-down entry edge
ISOLATION_SETTLE_S = 2e-9
SPLIT_NEEDED_V = 0.05
START = "v(xsram.rwl_en_d)"
TRIM_CODES = 8
# the block groups must add up to the supply's figure within this share
BLOCK_SUM_TOLERANCE = 0.03
# a settled power-down current moves by less than this share across its window
LEAKAGE_DRIFT = 0.05
# the plan's write energy at tt, pJ a write, by block; rest holds the cells, the decoupling and
# every block without a budget of its own
# the block budgets add up to 2.37 pJ, under the specification's 2.5 pJ
WRITE_BUDGET_PJ = {"precharge": 0.82, "decoder": 0.70, "drivers": 0.40, "sequencer": 0.35, "rest": 0.10}
WRITE_BUDGET_TOTAL_PJ = 2.37
REST_BLOCKS = ("cells", "decap", "header", "delay", "sense")
# the current from VDD into the power header, the wake-up's inrush
HEADER_METER = "i(v.xsram.vmeter_vdd_header)"


@dataclass(frozen=True)
class Read:
    """One read: the edge that launched it (s), the word expected, the word read before it."""

    edge: float
    word: int
    previous: int = None
    code: int = None


def dout(bit):
    return f"v(dout{bit})"


def bit_of(word, bit):
    return (word >> bit) & 1


def sample_word(waves, time, supply, bits=WORD_BITS):
    word = 0
    for bit in range(bits):
        if waves.at(dout(bit), time) > supply / 2:
            word |= 1 << bit
    return word


def word_correct(waves, read, supply, period):
    """The word on DOUT at the falling edge of its cycle."""
    return sample_word(waves, read.edge + period / 2, supply) == read.word


def access_time(waves, read, supply, period):
    """Clock at 50% to the last DOUT bit at 50%, in seconds.

    None where the word is wrong, or where some bit did not toggle, because the
    previous read left it at its new value and its delay was never seen.
    """
    half = supply / 2
    if not word_correct(waves, read, supply, period):
        return None
    clock = waves.first_crossing("v(clk)", half, read.edge - period / 4, read.edge + period / 4, +1)
    if clock is None:
        raise WaveError(f"no rising clock near {read.edge * 1e9:.3f} ns")
    last = None
    for bit in range(WORD_BITS):
        direction = +1 if bit_of(read.word, bit) else -1
        before = waves.at(dout(bit), clock) > half
        if before == bool(bit_of(read.word, bit)):
            return None
        crossing = waves.last_crossing(dout(bit), half, clock, read.edge + period / 2, direction)
        if crossing is None:
            return None
        last = crossing if last is None else max(last, crossing)
    return last - clock


def bitline_name(column, side):
    return f"v(xsram.xarray.xcol{column}.{side})"


def signed_split(waves, read, supply, period, columns=range(WORD_BITS)):
    """Smallest bitline split over the columns as SAE rises, in volts.

    A column that stores 1 discharges BLB, so its split counts BL minus BLB, and a
    column that stores 0 counts BLB minus BL. A split that points the wrong way is
    negative. None where SAE did not rise within the high phase.
    """
    sense = waves.first_crossing("v(xsram.sae)", supply / 2, read.edge, read.edge + period / 2, +1)
    if sense is None:
        return None
    worst = None
    for column in columns:
        split = waves.at(bitline_name(column, "bl"), sense) - waves.at(bitline_name(column, "blb"), sense)
        if not bit_of(read.word, column):
            split = -split
        worst = split if worst is None else min(worst, split)
    return worst


def power_down_levels(waves, entry, wake, supply):
    """VDDP just before the wake-up edge, and the highest DOUT level while powered down."""
    vddp = waves.at("v(xsram.vddp)", wake - 0.2e-9)
    highest = max(waves.maximum(dout(bit), entry + ISOLATION_SETTLE_S, wake) for bit in range(WORD_BITS))
    return vddp, highest


def powered_down(vddp, highest, supply):
    return vddp < VDDP_OFF_V and highest < DOUT_LOW_SHARE * supply


def march_figures(waves, reads, supply, period, power_down=None):
    """Words read right; with a power-down, the words read after it that count as retained."""
    figures = {"words_correct": sum(word_correct(waves, read, supply, period) for read in reads)}
    if power_down is not None:
        entry, wake = power_down
        vddp, highest = power_down_levels(waves, entry, wake, supply)
        after = [read for read in reads if read.edge > wake]
        retained = sum(word_correct(waves, read, supply, period) for read in after)
        figures.update(retained_words=retained if powered_down(vddp, highest, supply) else 0,
                       vddp_before_wake_v=vddp, dout_pd_max_v=highest)
    return figures


def trim_search(splits):
    """Lowest code whose every split clears the margin, else the longest code.

    splits maps each code to the list of its signed splits in volts, None for one
    that was not measured, which never clears.
    """
    for code in sorted(splits):
        values = splits[code]
        if values and all(value is not None and value >= SPLIT_NEEDED_V for value in values):
            return code
    return max(splits)


def worst_split(values):
    """The smallest split of a code, with an unmeasured one counting as none."""
    return min(0.0 if value is None else value for value in values)


def worst_access(values):
    measured = [value for value in values if value is not None]
    return max(measured) if measured else None


def sense_delay(waves, read, supply, period):
    """START (the decoder's enable) to SAE, both at 50%, in seconds."""
    start = waves.first_crossing(START, supply / 2, read.edge, read.edge + period / 2, +1)
    sense = waves.first_crossing("v(xsram.sae)", supply / 2, read.edge, read.edge + period / 2, +1)
    if start is None or sense is None:
        raise WaveError(f"no START or SAE edge in the read at {read.edge * 1e9:.3f} ns")
    return sense - start


def trim_steps(waves, reads, supply, period):
    """The START-to-SAE delay of each code, averaged over its reads, and the largest step as a share of it."""
    delays = {}
    for read in reads:
        delays.setdefault(read.code, []).append(sense_delay(waves, read, supply, period))
    mean = {code: sum(values) / len(values) for code, values in delays.items()}
    codes = sorted(mean)
    steps = [(mean[high] - mean[low]) / mean[low] for low, high in zip(codes, codes[1:])]
    figures = {f"code{code}_sense_delay_ns": mean[code] * 1e9 for code in codes}
    figures["step_max_pct"] = max(steps) * 100
    figures["step_min_pct"] = min(steps) * 100
    return figures


def trim_figures(waves, reads, supply, period):
    splits, accesses = {}, {}
    # a read with no code only sets up the data that the first search read follows
    for read in [read for read in reads if read.code is not None]:
        correct = word_correct(waves, read, supply, period)
        split = signed_split(waves, read, supply, period)
        # a wrong word is a failed split whatever the bitlines did
        if not correct and split is not None:
            split = min(split, 0.0)
        splits.setdefault(read.code, []).append(split)
        accesses.setdefault(read.code, []).append(access_time(waves, read, supply, period))
    if sorted(splits) != list(range(TRIM_CODES)):
        raise WaveError(f"reads cover codes {sorted(splits)}, not 0 to {TRIM_CODES - 1}")

    code = trim_search(splits)
    figures = {"code": code}
    figures.update(trim_steps(waves, [read for read in reads if read.code is not None], supply, period))
    for each in range(TRIM_CODES):
        access = worst_access(accesses[each])
        # a code none of whose reads was right has no access time
        figures[f"code{each}_split_mv"] = worst_split(splits[each]) * 1e3
        figures[f"code{each}_access_ns"] = 99.0 if access is None else access * 1e9
    figures["split_mv"] = figures[f"code{code}_split_mv"]
    figures["access_ns"] = figures[f"code{code}_access_ns"]
    figures["split_code3_mv"] = figures["code3_split_mv"]
    figures["access_code3_ns"] = figures["code3_access_ns"]
    return figures


def wakeup_figures(waves, read, supply, period, power_down, header=HEADER_METER):
    """Sleep falling to the last DOUT bit of the first read, in ns; 99 where the read or the power-down failed.

    With the header's meter among the waves, inrush_ma is the current into the header from sleep
    falling to the edge that serves the first read, and inrush_after_ns when its peak came after
    sleep fell. read_peak_ma is the supply pin's peak from that edge to the next.
    """
    entry, wake = power_down
    vddp, highest = power_down_levels(waves, entry, wake, supply)
    sleep_fall = waves.first_crossing("v(xsram.sleep)", supply / 2, wake - 1e-9, read.edge, -1)
    if sleep_fall is None:
        raise WaveError("sleep did not fall at the wake-up")
    wakeup = 99.0
    if powered_down(vddp, highest, supply) and word_correct(waves, read, supply, period):
        last = sleep_fall
        for bit in range(WORD_BITS):
            if bit_of(read.word, bit):
                crossing = waves.last_crossing(dout(bit), supply / 2, read.edge, read.edge + period / 2, +1)
                if crossing is None:
                    raise WaveError(f"DOUT{bit} did not rise in the first read")
                last = max(last, crossing)
        wakeup = (last - sleep_fall) * 1e9
    stop = waves.stop
    figures = {"wakeup_ns": wakeup, "vddp_before_wake_v": vddp, "dout_pd_max_v": highest,
               "vdd_min_v": waves.minimum("v(vdd)", wake - 1e-9, stop),
               "supply_peak_ma": -waves.minimum("i(vsupply)", wake - 1e-9, stop) * 1e3}
    if header is not None:
        time, current = waves.window(header, sleep_fall, read.edge)
        peak = int(current.argmax())
        figures.update(inrush_ma=current[peak] * 1e3, inrush_after_ns=(time[peak] - sleep_fall) * 1e9)
        figures["read_peak_ma"] = -waves.minimum("i(vsupply)", read.edge, min(read.edge + period, stop)) * 1e3
    return figures


def stored_word(waves, row_cells, time, supply):
    word = 0
    for column, name in enumerate(row_cells):
        if waves.at(name, time) > supply / 2:
            word |= 1 << column
    return word


def block_charges(waves, window, blocks):
    """Charge that each block group drew over the window, in coulombs.

    blocks maps a group to the meters of its own rails ("in") and to those of the blocks
    that it feeds ("out"), whose charge is not its own.
    """
    start, stop = window
    charges = {}
    for name, meters in blocks.items():
        if not meters.get("in"):
            raise WaveError(f"block {name} has no meter")
        charges[name] = (sum(waves.integral(meter, start, stop) for meter in meters["in"])
                         - sum(waves.integral(meter, start, stop) for meter in meters.get("out", [])))
    return charges


def block_figures(charges, scale, total, unit):
    """Each block's charge times scale, and their sum, which must match total."""
    figures = {f"{name}_{unit}": charge * scale for name, charge in charges.items()}
    summed = sum(figures.values())
    if abs(summed - total) > BLOCK_SUM_TOLERANCE * abs(total):
        raise WaveError(f"the blocks add up to {summed:.4g} {unit} against {total:.4g} {unit} from the supply")
    figures[f"blocks_{unit}"] = summed
    return figures


def energy_figures(waves, window, writes, supply, period, blocks=None):
    """Supply energy a write over the window, in pJ; every write must land whole in its row.

    writes holds each write's edge, its word and the storage nodes of its row. With blocks, each
    block group's share is added, and the shares must add up to the total.
    """
    start, stop = window
    if not writes:
        raise WaveError("no write in the write-energy window")
    landed = sum(stored_word(waves, cells, edge + period - 0.5e-9, supply) == word for edge, word, cells in writes)
    energy = -waves.integral("i(vsupply)", start, stop) * supply / len(writes) * 1e12
    figures = {"write_pj": energy if landed == len(writes) else 99.0, "writes_landed": landed}
    if blocks is not None:
        scale = supply / len(writes) * 1e12
        figures.update(block_figures(block_charges(waves, window, blocks), scale, energy, "pj"))
    return figures


def write_patterns(patterns, budget=WRITE_BUDGET_PJ, rest=REST_BLOCKS):
    """The larger write energy of the patterns as write_pj, and each pattern's figures under its name.

    patterns maps a pattern's name to its energy_figures. A pattern that lost a write reads 99, and
    so does write_pj then. Where the patterns carry blocks, each budgeted block is printed on every
    pattern with its budget beside it, then the blocks of rest one by one and summed as rest.
    """
    if not patterns:
        raise WaveError("no write pattern")
    figures = {"write_pj": max(each["write_pj"] for each in patterns.values())}
    for name, each in patterns.items():
        figures[f"{name}_write_pj"] = each["write_pj"]
    figures["total_budget_pj"] = WRITE_BUDGET_TOTAL_PJ
    for name, each in patterns.items():
        figures[f"{name}_writes_landed"] = each["writes_landed"]
    with_blocks = sum("blocks_pj" in each for each in patterns.values())
    if with_blocks == 0:
        return figures
    if with_blocks != len(patterns):
        raise WaveError("some write patterns carry a block breakdown and some do not")
    known = {block for block in budget if block != "rest"} | set(rest)
    for name, each in patterns.items():
        found = {key[:-len("_pj")] for key in each if key.endswith("_pj")} - {"write", "blocks"}
        if found - known:
            raise WaveError(f"pattern {name} has blocks with no budget: {' '.join(sorted(found - known))}")
    for block in budget:
        if block == "rest":
            continue
        for name, each in patterns.items():
            figures[f"{name}_{block}_pj"] = block_figure(each, block)
        figures[f"{block}_budget_pj"] = budget[block]
    for block in rest:
        for name, each in patterns.items():
            figures[f"{name}_{block}_pj"] = block_figure(each, block)
    for name, each in patterns.items():
        figures[f"{name}_rest_pj"] = sum(block_figure(each, block) for block in rest)
    figures["rest_budget_pj"] = budget["rest"]
    for name, each in patterns.items():
        figures[f"{name}_blocks_pj"] = each["blocks_pj"]
    return figures


def block_figure(figures, block):
    try:
        return figures[f"{block}_pj"]
    except KeyError:
        raise WaveError(f"no energy figure of block {block}") from None


def read_energy_figures(waves, window, reads, supply, period, blocks=None):
    """Supply energy a read over the window, in pJ; every read must give its word.

    With blocks, each block group's share is added as NAME_read_pj.
    """
    start, stop = window
    if not reads:
        raise WaveError("no read in the read-energy window")
    correct = sum(word_correct(waves, read, supply, period) for read in reads)
    energy = -waves.integral("i(vsupply)", start, stop) * supply / len(reads) * 1e12
    figures = {"read_pj": energy if correct == len(reads) else 99.0, "reads_correct": correct}
    if blocks is not None:
        scale = supply / len(reads) * 1e12
        figures.update(block_figures(block_charges(waves, window, blocks), scale, energy, "read_pj"))
    return figures


def leakage_figures(waves, window, supply, blocks=None):
    """Average supply current over the window, in nA, with VDDP off throughout it.

    The current must be settled: its two halves of the window may differ by
    LEAKAGE_DRIFT of the average at most. With blocks, each block group's share is added.
    """
    start, stop = window
    vddp = waves.maximum("v(xsram.vddp)", start, stop)
    if vddp >= VDDP_OFF_V or waves.minimum("v(xsram.sleep)", start, stop) < supply / 2:
        raise WaveError(f"the periphery is not off in the window (VDDP up to {vddp:.3f} V)")
    current = -waves.average("i(vsupply)", start, stop)
    middle = (start + stop) / 2
    drift = (waves.average("i(vsupply)", start, middle) - waves.average("i(vsupply)", middle, stop)) / current
    if not current > 0:
        raise WaveError(f"the supply delivers {current * 1e9:.4g} nA in power-down")
    if abs(drift) > LEAKAGE_DRIFT:
        raise WaveError(f"the current is not settled: it moves by {drift * 100:.1f}% across the window")
    figures = {"pd_na": current * 1e9, "vddp_max_v": vddp, "pd_drift_pct": drift * 100}
    if blocks is not None:
        figures.update(block_figures(block_charges(waves, window, blocks), 1e9 / (stop - start),
                                     current * 1e9, "na"))
    return figures
