import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import macro  # noqa: E402
from measure.waves import WaveError, Waves, read_waves  # noqa: E402

SUPPLY = 1.2
PERIOD = 10e-9
EDGE = 0.05e-9
NS = 1e-9


def step(time, start_level, changes):
    """A level that ramps to each (time, level) over EDGE."""
    values = np.full(time.shape, float(start_level))
    for when, level in changes:
        before = np.interp(when, time, values)
        values = np.where(time >= when + EDGE, level, values)
        inside = (time > when) & (time < when + EDGE)
        values[inside] = before + (level - before) * (time[inside] - when) / EDGE
    return values


class Bench:
    """Synthetic macro waveforms: a clock, sixteen outputs, SAE, bitlines, VDDP and sleep."""

    def __init__(self, stop=200 * NS, points=40001):
        self.time = np.linspace(0.0, stop, points)
        self.clock_edges = np.arange(5 * NS, stop - PERIOD / 2, PERIOD)
        self.dout = {bit: [] for bit in range(16)}
        self.sae = []
        self.start = []
        self.bitlines = {(column, side): [] for column in range(16) for side in ("bl", "blb")}
        self.vddp = []
        self.sleep = []
        self.extra = {}

    def clock(self):
        changes = []
        for edge in self.clock_edges:
            changes += [(edge, SUPPLY), (edge + PERIOD / 2, 0.0)]
        return step(self.time, 0.0, changes)

    def output(self, edge, word, delays):
        for bit in range(16):
            level = SUPPLY if (word >> bit) & 1 else 0.0
            self.dout[bit].append((edge + delays.get(bit, 1 * NS), level))

    def split(self, edge, word, millivolts, sense_after=1 * NS, columns=range(16)):
        """Bitlines that part by the given split (positive is the right way) at SAE."""
        self.sae += [(edge + sense_after, SUPPLY), (edge + PERIOD / 2, 0.0)]
        self.start += [(edge + 0.5 * NS, SUPPLY), (edge + PERIOD / 2 - 0.1 * NS, 0.0)]
        for column in columns:
            right = millivolts * 1e-3
            one = (word >> column) & 1
            falling = "blb" if one else "bl"
            rising = "bl" if one else "blb"
            # the falling line drops linearly to the split at SAE and holds
            self.bitlines[(column, falling)] += [(edge, SUPPLY), (edge + sense_after - EDGE, SUPPLY - right)]
            self.bitlines[(column, rising)] += [(edge, SUPPLY)]
            self.bitlines[(column, falling)] += [(edge + PERIOD / 2, SUPPLY)]

    def waves(self):
        vectors = {"v(clk)": self.clock(), "v(xsram.sae)": step(self.time, 0.0, sorted(self.sae)),
                   "v(xsram.rwl_en_d)": step(self.time, 0.0, sorted(self.start))}
        for bit in range(16):
            vectors[f"v(dout{bit})"] = step(self.time, 0.0, sorted(self.dout[bit]))
        for (column, side), changes in self.bitlines.items():
            vectors[f"v(xsram.xarray.xcol{column}.{side})"] = step(self.time, SUPPLY, sorted(changes))
        vectors["v(xsram.vddp)"] = step(self.time, SUPPLY, sorted(self.vddp))
        vectors["v(xsram.sleep)"] = step(self.time, 0.0, sorted(self.sleep))
        vectors.update(self.extra)
        return Waves(self.time, vectors)


def edge(index):
    return 5 * NS + index * PERIOD


# waves

def test_crossings_interpolate_in_both_directions():
    waves = Waves([0, 1, 2, 3], {"v(a)": [0, 1, 0, 1]})
    assert waves.crossings("v(a)", 0.25, 0, 3, +1) == pytest.approx([0.25, 2.25])
    assert waves.crossings("v(a)", 0.25, 0, 3, -1) == pytest.approx([1.75])
    assert waves.last_crossing("v(a)", 0.5, 0, 3) == pytest.approx(2.5)


def test_integral_and_average_of_a_ramp():
    waves = Waves([0, 2], {"i(v)": [0, 4]})
    assert waves.integral("i(v)", 0, 2) == pytest.approx(4.0)
    assert waves.average("i(v)", 1, 2) == pytest.approx(3.0)


def test_time_outside_the_run_fails():
    waves = Waves([0, 1], {"v(a)": [0, 1]})
    with pytest.raises(WaveError):
        waves.at("v(a)", 1.5)


def test_missing_vector_fails():
    with pytest.raises(WaveError):
        Waves([0, 1], {"v(a)": [0, 1]})["v(b)"]


def test_read_waves_round_trip(tmp_path):
    path = tmp_path / "waves.data"
    path.write_text(" time v(a) i(vsupply)\n 0 0 -1e-3\n 1e-9 1.2 -2e-3\n 2e-9 0.6 -1e-3\n")
    waves = read_waves(path)
    assert waves.at("v(a)", 0.5e-9) == pytest.approx(0.6)
    assert waves.at("i(vsupply)", 1e-9) == pytest.approx(-2e-3)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " v(a) time\n 0 0\n 1 1\n",
                                  " time v(a)\n 0 0 0\n 1 1 1\n", " time v(a)\n 1 0\n 0 1\n",
                                  " time v(a)\n 0 nan\n 1 1\n"])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.data"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_waves(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_waves(tmp_path / "none.data")


# reads

def test_access_is_clock_to_the_last_bit():
    bench = Bench()
    bench.output(edge(1), 0xFFFF, {})
    bench.output(edge(2), 0x0000, {3: 1.7 * NS, 9: 1.2 * NS})
    waves = bench.waves()
    read = macro.Read(edge(2), 0x0000)
    # the clock crosses half a rail EDGE/2 after its edge, the last bit 1.7 ns plus EDGE/2 after it
    assert macro.access_time(waves, read, SUPPLY, PERIOD) == pytest.approx(1.7 * NS, abs=2e-12)


def test_access_of_a_wrong_word_or_an_untoggled_bit_is_none():
    bench = Bench()
    bench.output(edge(1), 0xFFFF, {})
    bench.output(edge(2), 0x0001, {})
    waves = bench.waves()
    assert macro.access_time(waves, macro.Read(edge(2), 0x0000), SUPPLY, PERIOD) is None
    assert macro.access_time(waves, macro.Read(edge(2), 0x0001), SUPPLY, PERIOD) is None


def test_split_is_signed_by_the_stored_bit():
    bench = Bench()
    bench.split(edge(1), 0xA5A5, 120)
    bench.split(edge(3), 0xA5A5, -30)
    waves = bench.waves()
    right = macro.signed_split(waves, macro.Read(edge(1), 0xA5A5), SUPPLY, PERIOD)
    wrong = macro.signed_split(waves, macro.Read(edge(3), 0xA5A5), SUPPLY, PERIOD)
    assert right == pytest.approx(0.120, abs=2e-3)
    assert wrong == pytest.approx(-0.030, abs=2e-3)


def test_split_takes_the_smallest_column():
    bench = Bench()
    bench.split(edge(1), 0x00FF, 200, columns=range(8))
    bench.split(edge(1) + 0.01 * NS, 0x00FF, 60, columns=range(8, 16))
    waves = bench.waves()
    assert macro.signed_split(waves, macro.Read(edge(1), 0x00FF), SUPPLY, PERIOD) == pytest.approx(0.060, abs=3e-3)


def test_split_without_sense_enable_is_none():
    waves = Bench().waves()
    assert macro.signed_split(waves, macro.Read(edge(1), 0x1234), SUPPLY, PERIOD) is None


# trim search

def test_search_takes_the_lowest_code_that_clears():
    splits = {code: [0.02 + 0.02 * code, 0.03 + 0.02 * code] for code in range(8)}
    assert macro.trim_search(splits) == 2


def test_search_rejects_a_code_with_one_low_read_in_either_order():
    for pair in ([0.2, 0.04], [0.04, 0.2]):
        splits = {code: [0.2, 0.2] for code in range(8)}
        splits[0] = pair
        assert macro.trim_search(splits) == 1


def test_search_rejects_a_wrong_way_or_unmeasured_read():
    splits = {code: [0.2, 0.2] for code in range(8)}
    splits[0] = [0.2, -0.3]
    splits[1] = [None, 0.2]
    assert macro.trim_search(splits) == 2


def test_search_with_no_code_that_clears_takes_the_longest():
    assert macro.trim_search({code: [0.01] for code in range(8)}) == 7


def test_trim_figures_skip_a_code_whose_read_went_the_wrong_way():
    bench = Bench(stop=220 * NS)
    words = (0xA5A5, 0x5A5A)
    reads = [macro.Read(edge(0), words[0])]
    bench.output(edge(0), words[0], {})
    index = 1
    for code in range(8):
        for word in (words[1], words[0]):
            millivolts = -20 if code == 0 and word == words[1] else 35 + 20 * code
            bench.split(edge(index), word, millivolts)
            bench.output(edge(index), word, {bit: (1.0 + 0.1 * code) * NS for bit in range(16)})
            reads.append(macro.Read(edge(index), word, word ^ 0xFFFF, code))
            index += 1
    figures = macro.trim_figures(bench.waves(), reads, SUPPLY, PERIOD)
    assert figures["code"] == 1
    assert figures["split_mv"] == pytest.approx(55, abs=3)
    assert figures["access_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["code0_split_mv"] < 0
    assert figures["split_code3_mv"] == pytest.approx(95, abs=3)


def test_trim_steps_are_shares_of_the_sense_delay():
    bench = Bench(stop=220 * NS)
    reads = []
    for code in range(8):
        for index, word in enumerate((0xA5A5, 0x5A5A)):
            at = edge(1 + 2 * code + index)
            bench.split(at, word, 100, sense_after=(1.0 + 0.05 * code) * NS)
            reads.append(macro.Read(at, word, word ^ 0xFFFF, code))
    figures = macro.trim_steps(bench.waves(), reads, SUPPLY, PERIOD)
    # START at 0.5 ns, SAE at 1.0 ns plus 50 ps a code, so the first step is a tenth
    assert figures["code0_sense_delay_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["code7_sense_delay_ns"] == pytest.approx(0.85, abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(10.0, abs=0.5)
    assert figures["step_min_pct"] == pytest.approx(0.05 / 0.8 * 100, abs=0.5)


# march and power-down

def retention_bench(vddp_before_wake=0.01, dout_glitch=0.0):
    bench = Bench(stop=200 * NS)
    entry, wake = edge(2), edge(8)
    bench.vddp += [(entry + PERIOD / 2, vddp_before_wake), (wake, SUPPLY)]
    bench.sleep += [(entry + PERIOD / 2, SUPPLY), (wake, 0.0)]
    bench.output(edge(1), 0xFFFF, {})
    bench.output(entry, 0x0000, {0: 0.5 * NS})
    if dout_glitch:
        bench.dout[4] += [(entry + 20 * NS, dout_glitch), (entry + 21 * NS, 0.0)]
    reads = []
    for index, word in enumerate((0x0001, 0x0002, 0x0004), start=10):
        bench.output(edge(index), word, {})
        reads.append(macro.Read(edge(index), word))
    return bench.waves(), reads, (entry, wake)


def test_retained_words_count_after_a_real_power_down():
    waves, reads, down = retention_bench()
    figures = macro.march_figures(waves, reads, SUPPLY, PERIOD, down)
    assert figures["words_correct"] == 3 and figures["retained_words"] == 3


def test_no_word_is_retained_when_the_periphery_stayed_on():
    waves, reads, down = retention_bench(vddp_before_wake=0.5)
    figures = macro.march_figures(waves, reads, SUPPLY, PERIOD, down)
    assert figures["words_correct"] == 3 and figures["retained_words"] == 0
    assert figures["vddp_before_wake_v"] == pytest.approx(0.5, abs=1e-3)


def test_no_word_is_retained_when_an_output_rose_in_power_down():
    waves, reads, down = retention_bench(dout_glitch=0.3)
    assert macro.march_figures(waves, reads, SUPPLY, PERIOD, down)["retained_words"] == 0


def pulse(time, level, start, stop):
    return np.where((time >= start) & (time <= stop), level, 0.0)


def wakeup_waves(vddp_before_wake=0.01, header=None, supply=None):
    """The retention bench with 1 mA from the supply and into the header, plus pulses of (level, start, stop)."""
    waves, reads, down = retention_bench(vddp_before_wake)
    time = waves.time
    waves.vectors["v(vdd)"] = np.full(time.shape, SUPPLY)
    flat = np.full(time.shape, 1e-3)
    waves.vectors["i(vsupply)"] = -flat - sum(pulse(time, *each) for each in supply or [])
    waves.vectors[macro.HEADER_METER] = flat + sum(pulse(time, *each) for each in header or [])
    return waves, reads, down


def test_wakeup_fails_when_the_periphery_stayed_on():
    waves, reads, down = wakeup_waves(vddp_before_wake=0.5)
    assert macro.wakeup_figures(waves, reads[0], SUPPLY, PERIOD, down)["wakeup_ns"] == 99.0


def test_wakeup_is_sleep_falling_to_the_last_rising_bit():
    waves, reads, down = wakeup_waves()
    figures = macro.wakeup_figures(waves, reads[0], SUPPLY, PERIOD, down)
    # sleep falls at the wake edge, and bit 0 of the first read rises 1 ns after edge 10
    assert figures["wakeup_ns"] == pytest.approx((edge(10) + 1 * NS - edge(8)) / NS, abs=0.01)
    assert figures["supply_peak_ma"] == pytest.approx(1.0)
    assert figures["inrush_ma"] == pytest.approx(1.0)
    assert figures["read_peak_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("early, late", [(2.5e-3, 1.5e-3), (1.5e-3, 2.5e-3)])
def test_inrush_is_the_header_peak_between_sleep_falling_and_the_first_read(early, late):
    # sleep falls at edge 8 and the first read is served at edge 10; a larger pulse in the read
    # itself and one before the wake-up are not inrush
    wake, first = edge(8), edge(10)
    header = [(early, wake + 1 * NS, wake + 2 * NS), (late, wake + 11 * NS, wake + 12 * NS),
              (9e-3, first + 1 * NS, first + 2 * NS), (9e-3, wake - 8 * NS, wake - 7 * NS)]
    waves, reads, down = wakeup_waves(header=header)
    figures = macro.wakeup_figures(waves, reads[0], SUPPLY, PERIOD, down)
    assert figures["inrush_ma"] == pytest.approx(1.0 + max(early, late) * 1e3)
    # sleep crosses half the rail EDGE/2 after the wake edge
    after = (1.0 if early > late else 11.0) - EDGE / 2 / NS
    assert figures["inrush_after_ns"] == pytest.approx(after, abs=1e-3)


@pytest.mark.parametrize("wake_pulse, read_pulse", [(6e-3, 2e-3), (2e-3, 6e-3)])
def test_read_peak_is_the_supply_peak_in_the_first_read_alone(wake_pulse, read_pulse):
    # the second read's edge lies past the first read's cycle, so its pulse is left out
    wake, first = edge(8), edge(10)
    supply = [(wake_pulse, wake + 1 * NS, wake + 2 * NS), (read_pulse, first + 1 * NS, first + 2 * NS),
              (9e-3, edge(11) + 1 * NS, edge(11) + 2 * NS)]
    waves, reads, down = wakeup_waves(supply=supply)
    figures = macro.wakeup_figures(waves, reads[0], SUPPLY, PERIOD, down)
    assert figures["read_peak_ma"] == pytest.approx(1.0 + read_pulse * 1e3)
    assert figures["supply_peak_ma"] == pytest.approx(10.0)


def test_wakeup_without_the_header_meter_fails():
    waves, reads, down = wakeup_waves()
    del waves.vectors[macro.HEADER_METER]
    with pytest.raises(WaveError):
        macro.wakeup_figures(waves, reads[0], SUPPLY, PERIOD, down)


def test_wakeup_with_a_garbled_header_meter_fails(tmp_path):
    path = tmp_path / "waves.data"
    path.write_text(f" time v(a) {macro.HEADER_METER}\n 0 0 1e-3\n 1e-9 1.2 x\n")
    with pytest.raises(WaveError):
        read_waves(path)


def test_wakeup_whose_read_comes_before_the_wake_up_fails():
    waves, reads, down = wakeup_waves()
    with pytest.raises(WaveError):
        macro.wakeup_figures(waves, macro.Read(edge(5), 0x0001), SUPPLY, PERIOD, down)


# energy and leakage

def test_energy_is_charge_times_supply_a_write():
    time = np.linspace(0, 100 * NS, 1001)
    cells = {f"v(c{column})": step(time, 0.0, [(35 * NS, SUPPLY), (45 * NS, 0.0)]) for column in range(16)}
    waves = Waves(time, {"i(vsupply)": np.full(time.shape, -2e-3), **cells})
    writes = [(30 * NS, 0xFFFF, list(cells)), (40 * NS, 0x0000, list(cells))]
    figures = macro.energy_figures(waves, [30 * NS, 50 * NS], writes, SUPPLY, PERIOD)
    # 2 mA for 20 ns at 1.2 V over two writes
    assert figures["write_pj"] == pytest.approx(24.0)
    assert figures["writes_landed"] == 2


def test_energy_of_a_write_that_did_not_land_fails():
    time = np.linspace(0, 100 * NS, 1001)
    cells = {f"v(c{column})": step(time, 0.0, [(35 * NS, SUPPLY), (45 * NS, 0.0)]) for column in range(16)}
    cells["v(c7)"] = np.zeros(time.shape)
    waves = Waves(time, {"i(vsupply)": np.full(time.shape, -2e-3), **cells})
    writes = [(30 * NS, 0xFFFF, list(cells)), (40 * NS, 0x0000, list(cells))]
    assert macro.energy_figures(waves, [30 * NS, 50 * NS], writes, SUPPLY, PERIOD)["write_pj"] == 99.0


def read_energy_bench(words, current):
    bench = Bench()
    for index, word in enumerate(words):
        bench.output(edge(index), word, {})
    bench.extra["i(vsupply)"] = np.where(bench.time < edge(2), -current, -3 * current)
    return bench.waves()


def test_read_energy_is_charge_times_supply_a_read():
    waves = read_energy_bench([0xFFFF, 0x0000, 0xFFFF, 0x0000], 1e-3)
    reads = [macro.Read(edge(index), word) for index, word in enumerate([0xFFFF, 0x0000, 0xFFFF, 0x0000])]
    figures = macro.read_energy_figures(waves, [edge(0), edge(2)], reads[:2], SUPPLY, PERIOD)
    # 1 mA for 20 ns at 1.2 V over two reads
    assert figures["read_pj"] == pytest.approx(12.0, rel=1e-3)
    later = macro.read_energy_figures(waves, [edge(2), edge(4)], reads[2:], SUPPLY, PERIOD)
    assert later["read_pj"] == pytest.approx(36.0, rel=1e-3)
    assert later["reads_correct"] == 2


def test_read_energy_of_a_wrong_word_fails():
    waves = read_energy_bench([0xFFFF, 0x0000], 1e-3)
    reads = [macro.Read(edge(0), 0xFFFF), macro.Read(edge(1), 0x0001)]
    figures = macro.read_energy_figures(waves, [edge(0), edge(2)], reads, SUPPLY, PERIOD)
    assert figures["read_pj"] == 99.0
    assert figures["reads_correct"] == 1


def test_read_energy_without_reads_fails():
    waves = read_energy_bench([0xFFFF], 1e-3)
    with pytest.raises(WaveError):
        macro.read_energy_figures(waves, [edge(0), edge(1)], [], SUPPLY, PERIOD)


def test_leakage_needs_the_periphery_off():
    time = np.linspace(0, 100 * NS, 101)
    current = np.full(time.shape, -30e-9)
    off = Waves(time, {"i(vsupply)": current, "v(xsram.vddp)": np.full(time.shape, 0.002),
                       "v(xsram.sleep)": np.full(time.shape, SUPPLY)})
    assert macro.leakage_figures(off, [50 * NS, 100 * NS], SUPPLY)["pd_na"] == pytest.approx(30.0)
    on = Waves(time, {"i(vsupply)": current, "v(xsram.vddp)": np.full(time.shape, 1.1),
                      "v(xsram.sleep)": np.full(time.shape, SUPPLY)})
    with pytest.raises(WaveError):
        macro.leakage_figures(on, [50 * NS, 100 * NS], SUPPLY)


# write patterns

def two_row_waves(second_lands=True):
    """Rows a and b, each flipping from 0 to all ones in its own write, at 2 mA throughout."""
    time = np.linspace(0, 100 * NS, 1001)
    rows = {}
    for row, at in (("a", 35 * NS), ("b", 45 * NS)):
        level = SUPPLY if row == "a" or second_lands else 0.0
        rows[row] = {f"v({row}{column})": step(time, 0.0, [(at, level)]) for column in range(16)}
    vectors = {"i(vsupply)": np.full(time.shape, -2e-3), **rows["a"], **rows["b"]}
    return Waves(time, vectors), [list(rows["a"]), list(rows["b"])]


def test_each_write_lands_in_its_own_row():
    waves, (first, second) = two_row_waves()
    writes = [(30 * NS, 0xFFFF, first), (40 * NS, 0xFFFF, second)]
    figures = macro.energy_figures(waves, [30 * NS, 50 * NS], writes, SUPPLY, PERIOD)
    assert figures["write_pj"] == pytest.approx(24.0)
    assert figures["writes_landed"] == 2


def test_a_write_that_missed_its_row_fails_though_another_row_took_the_word():
    waves, (first, second) = two_row_waves(second_lands=False)
    writes = [(30 * NS, 0xFFFF, first), (40 * NS, 0xFFFF, second)]
    figures = macro.energy_figures(waves, [30 * NS, 50 * NS], writes, SUPPLY, PERIOD)
    assert figures["write_pj"] == 99.0 and figures["writes_landed"] == 1


def test_energy_without_writes_fails():
    waves, _ = two_row_waves()
    with pytest.raises(WaveError):
        macro.energy_figures(waves, [30 * NS, 50 * NS], [], SUPPLY, PERIOD)


def pattern(write_pj, landed=4, **blocks):
    figures = {"write_pj": write_pj, "writes_landed": landed}
    if blocks:
        figures.update({f"{name}_pj": value for name, value in blocks.items()})
        figures["blocks_pj"] = sum(blocks.values())
    return figures


@pytest.mark.parametrize("order", [("one_row", "four_rows"), ("four_rows", "one_row")])
def test_write_energy_is_the_larger_pattern_in_either_order(order):
    given = {"one_row": pattern(3.4), "four_rows": pattern(3.6)}
    figures = macro.write_patterns({name: given[name] for name in order})
    assert figures["write_pj"] == pytest.approx(3.6)
    assert figures["one_row_write_pj"] == pytest.approx(3.4)
    assert figures["four_rows_write_pj"] == pytest.approx(3.6)
    assert figures["four_rows_writes_landed"] == 4


@pytest.mark.parametrize("order", [("one_row", "four_rows"), ("four_rows", "one_row")])
def test_a_pattern_that_lost_a_write_fails_the_write_energy(order):
    given = {"one_row": pattern(3.4), "four_rows": pattern(99.0, landed=3)}
    assert macro.write_patterns({name: given[name] for name in order})["write_pj"] == 99.0


def test_write_patterns_without_blocks_print_totals_alone():
    figures = macro.write_patterns({"one_row": pattern(3.4), "four_rows": pattern(3.6)})
    assert figures["total_budget_pj"] == pytest.approx(2.37)
    assert not any(name.endswith("_budget_pj") and name != "total_budget_pj" for name in figures)


BUDGETED = dict(precharge=1.1, decoder=0.8, drivers=0.5, sequencer=0.4,
                cells=0.05, decap=0.01, header=0.02, delay=0.03, sense=0.04)


def test_blocks_of_each_pattern_stand_beside_their_budget():
    figures = macro.write_patterns({"one_row": pattern(2.95, **BUDGETED),
                                    "four_rows": pattern(3.10, **dict(BUDGETED, decoder=0.95))})
    assert figures["four_rows_decoder_pj"] == pytest.approx(0.95)
    assert figures["one_row_decoder_pj"] == pytest.approx(0.8)
    assert figures["decoder_budget_pj"] == pytest.approx(0.70)
    assert figures["precharge_budget_pj"] == pytest.approx(0.82)
    assert figures["drivers_budget_pj"] == pytest.approx(0.40)
    assert figures["sequencer_budget_pj"] == pytest.approx(0.35)
    # cells, decoupling and the rest: 0.05 + 0.01 + 0.02 + 0.03 + 0.04
    assert figures["one_row_rest_pj"] == pytest.approx(0.15)
    assert figures["one_row_sense_pj"] == pytest.approx(0.04)
    assert figures["rest_budget_pj"] == pytest.approx(0.10)
    assert sum(figures[f"{block}_budget_pj"] for block in macro.WRITE_BUDGET_PJ) == pytest.approx(2.37)
    assert figures["four_rows_blocks_pj"] == pytest.approx(3.10)
    assert figures["total_budget_pj"] == pytest.approx(2.37)
    # each budget follows its block's figures
    names = list(figures)
    assert names.index("decoder_budget_pj") == names.index("four_rows_decoder_pj") + 1
    assert names.index("four_rows_decoder_pj") == names.index("one_row_decoder_pj") + 1


def test_a_pattern_missing_a_block_or_its_breakdown_fails():
    partial = dict(BUDGETED)
    del partial["sequencer"]
    with pytest.raises(WaveError):
        macro.write_patterns({"one_row": pattern(3.0, **BUDGETED), "four_rows": pattern(3.0, **partial)})
    with pytest.raises(WaveError):
        macro.write_patterns({"one_row": pattern(3.0, **BUDGETED), "four_rows": pattern(3.0)})
    # a block outside every budget would leave the breakdown short
    with pytest.raises(WaveError):
        macro.write_patterns({"one_row": pattern(3.0, **BUDGETED, bias=0.1),
                              "four_rows": pattern(3.0, **BUDGETED, bias=0.1)})


def test_no_write_pattern_fails():
    with pytest.raises(WaveError):
        macro.write_patterns({})
