import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import make_netlists  # noqa: E402
from measure import macro  # noqa: E402
from measure.waves import WaveError, Waves  # noqa: E402

SUPPLY = 1.2
PERIOD = 10e-9
NS = 1e-9

BLOCKS = {
    "cells": {"in": ["i(vcells)"], "out": []},
    "drivers": {"in": ["i(vdrivers)"], "out": []},
    "decoder": {"in": ["i(vdecoder)"], "out": []},
    "header": {"in": ["i(vheader)"], "out": ["i(vdrivers)", "i(vdecoder)"]},
}


def metered_waves(cells=1.0e-3, header=2.0e-3, drivers=0.5e-3, decoder=1.2e-3, supply=None):
    """Constant currents in mA: the supply feeds the cells and the header, the header feeds the periphery."""
    time = np.linspace(0, 100 * NS, 1001)
    total = cells + header if supply is None else supply
    flat = lambda value: np.full(time.shape, value)  # noqa: E731
    cell_nodes = {f"v(c{column})": np.where(time < 30 * NS, SUPPLY, 0.0) for column in range(16)}
    vectors = {"i(vsupply)": flat(-total), "i(vcells)": flat(cells), "i(vheader)": flat(header),
               "i(vdrivers)": flat(drivers), "i(vdecoder)": flat(decoder), **cell_nodes}
    return Waves(time, vectors), list(cell_nodes)


def energy(waves, cells, blocks=BLOCKS):
    writes = [(20 * NS, 0xFFFF, cells), (30 * NS, 0x0000, cells)]
    return macro.energy_figures(waves, [20 * NS, 40 * NS], writes, SUPPLY, PERIOD, blocks)


# energy breakdown

def test_blocks_split_the_write_energy():
    figures = energy(*metered_waves())
    # 1 mA for 20 ns at 1.2 V over two writes is 12 pJ a write
    assert figures["write_pj"] == pytest.approx(36.0)
    assert figures["cells_pj"] == pytest.approx(12.0)
    assert figures["drivers_pj"] == pytest.approx(6.0)
    assert figures["decoder_pj"] == pytest.approx(14.4)
    # the header keeps only what it does not pass on to VDDP
    assert figures["header_pj"] == pytest.approx(3.6)
    assert figures["blocks_pj"] == pytest.approx(36.0)


def test_blocks_split_the_read_energy():
    waves, _ = metered_waves()
    for bit in range(16):
        waves.vectors[f"v(dout{bit})"] = np.full(waves.time.shape, SUPPLY)
    reads = [macro.Read(20 * NS, 0xFFFF), macro.Read(30 * NS, 0xFFFF)]
    figures = macro.read_energy_figures(waves, [20 * NS, 40 * NS], reads, SUPPLY, PERIOD, BLOCKS)
    assert figures["read_pj"] == pytest.approx(36.0)
    assert figures["decoder_read_pj"] == pytest.approx(14.4)
    assert figures["header_read_pj"] == pytest.approx(3.6)
    assert figures["blocks_read_pj"] == pytest.approx(36.0)


def test_blocks_that_miss_part_of_the_supply_fail():
    waves, cells = metered_waves(supply=3.5e-3)
    with pytest.raises(WaveError):
        energy(waves, cells)


def test_a_header_that_keeps_the_periphery_charge_fails():
    blocks = dict(BLOCKS, header={"in": ["i(vheader)"], "out": []})
    with pytest.raises(WaveError):
        energy(*metered_waves(), blocks)


def test_a_meter_of_the_wrong_sign_fails():
    waves, cells = metered_waves()
    waves.vectors["i(vcells)"] = -waves.vectors["i(vcells)"]
    with pytest.raises(WaveError):
        energy(waves, cells)


def test_a_missing_meter_or_a_block_without_one_fails():
    waves, cells = metered_waves()
    del waves.vectors["i(vdecoder)"]
    with pytest.raises(WaveError):
        energy(waves, cells)
    with pytest.raises(WaveError):
        energy(*metered_waves(), dict(BLOCKS, decap={"in": [], "out": []}))


def test_energy_without_blocks_prints_no_breakdown():
    figures = energy(*metered_waves(), None)
    assert figures["write_pj"] == pytest.approx(36.0)
    assert not any(name.endswith("_pj") and name != "write_pj" for name in figures)


# power-down current

def leakage_waves(supply_na):
    time = np.linspace(0, 200 * NS, 2001)
    supply = -np.asarray(supply_na(time)) * 1e-9
    cells = -supply * 0.75
    return Waves(time, {"i(vsupply)": supply, "i(vcells)": cells, "i(vheader)": -supply - cells,
                        "i(vdrivers)": np.zeros(time.shape), "i(vdecoder)": np.zeros(time.shape),
                        "v(xsram.vddp)": np.full(time.shape, 0.004),
                        "v(xsram.sleep)": np.full(time.shape, SUPPLY)})


def test_settled_leakage_is_split_by_block():
    waves = leakage_waves(lambda time: np.full(time.shape, 40.0))
    figures = macro.leakage_figures(waves, [100 * NS, 200 * NS], SUPPLY, BLOCKS)
    assert figures["pd_na"] == pytest.approx(40.0)
    assert figures["cells_na"] == pytest.approx(30.0)
    assert figures["header_na"] == pytest.approx(10.0)
    assert figures["blocks_na"] == pytest.approx(40.0)
    assert figures["pd_drift_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("direction", [+1, -1])
def test_leakage_still_moving_in_the_window_fails(direction):
    # 40 nA moving by a fifth across the window, rising and falling
    waves = leakage_waves(lambda time: 40.0 + direction * 8.0 * (time - 100 * NS) / (100 * NS))
    with pytest.raises(WaveError):
        macro.leakage_figures(waves, [100 * NS, 200 * NS], SUPPLY, BLOCKS)


def test_leakage_that_the_supply_absorbs_fails():
    waves = leakage_waves(lambda time: np.full(time.shape, -40.0))
    with pytest.raises(WaveError):
        macro.leakage_figures(waves, [100 * NS, 200 * NS], SUPPLY)


# metered netlist and deck

def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def subckts(text):
    found, name = {}, None
    for words in statements(text):
        if words[0] == ".subckt":
            name = words[1]
            found[name] = [words]
        elif name:
            found[name].append(words)
    return found


def without_supplies(words):
    # the level names lose their suffix and every supply net goes
    return [word.removesuffix("_metered") for word in words if not word.upper().startswith("VDD")]


def test_metered_macro_keeps_every_instance_and_meters_every_supply():
    product = {**subckts(make_netlists.column()), **subckts(make_netlists.array()), **subckts(make_netlists.top())}
    metered = subckts(make_netlists.metered())
    for name in ("column", "array", "ebepacketsram"):
        ours = [words for words in metered[f"{name}_metered"] if not words[0].lower().startswith("vmeter_")]
        assert [without_supplies(words) for words in ours] == [without_supplies(words) for words in product[name]]

    top = metered["ebepacketsram_metered"]
    meters = [words for words in top if words[0].lower().startswith("vmeter_")]
    assert len(meters) == 14
    assert all(words[1] in ("VDD", "VDDP") and words[3] == "0" for words in meters)
    # no block touches VDD but through a meter, and only the header and wires touch VDDP
    for words in top[1:-1]:
        if words[0].lower().startswith(("vmeter_", ".subckt")):
            continue
        assert "VDD" not in words[1:]
        if "VDDP" in words[1:]:
            assert words[-1] == "header" or words[0].startswith("Cwire")


def test_metered_groups_name_no_missing_supply():
    broken = dict(make_netlists.METERED_GROUPS, decap=("decap", ("VDDP",)))
    original = make_netlists.METERED_GROUPS
    make_netlists.METERED_GROUPS = broken
    try:
        with pytest.raises(ValueError):
            make_netlists.metered()
    finally:
        make_netlists.METERED_GROUPS = original


def test_cells_that_share_a_group_share_its_meters():
    original = make_netlists.METERED_GROUPS
    make_netlists.METERED_GROUPS = dict(original, decap=("header", ("VDD",)))
    try:
        netlist = make_netlists.metered()
        blocks = make_decks.block_meters()
    finally:
        make_netlists.METERED_GROUPS = original
    assert len(re.findall(r"^Vmeter_vdd_header ", netlist, re.M)) == 1
    assert blocks["header"]["in"] == ["i(v.xsram.vmeter_vdd_header)"]
    assert "decap" not in blocks


def test_every_meter_belongs_to_one_block_and_the_header_passes_on_vddp():
    netlist = make_netlists.metered()
    names = {f"i(v.xsram.{name.lower()})" for name in re.findall(r"^(Vmeter_\S+)", netlist, re.M)}
    blocks = make_decks.block_meters()
    owned = [meter for block in blocks.values() for meter in block["in"]]
    assert sorted(owned) == sorted(names)
    assert sorted(blocks["header"]["out"]) == sorted(name for name in names if "vmeter_vddp_" in name)


@pytest.mark.parametrize("name", ["energy", "leakage"])
def test_metered_deck_saves_every_meter_of_its_blocks(name):
    deck, saves = make_decks.MACRO_DECKS[name]()
    text = (make_decks.DECKS / f"{name}.sp").read_text()
    assert ".include $ROOT/cells/ebepacketsram_metered.spice" in text
    assert ".include $ROOT/cells/ebepacketsram.spice" not in text
    lines = make_decks.joined_lines(text)
    assert sum(bool(re.match(r"^Xsram .* vdd 0 ebepacketsram_metered$", line)) for line in lines) == 1
    assert all(meter in saves for block in deck.extra["blocks"].values() for meter in block["in"])
    make_decks.check_deck(name, deck, saves, make_decks.DECKS / f"{name}.sp")
