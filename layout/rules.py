#!/usr/bin/env python3
"""Measures the kit's rules LU.b and the space beside wide metal on a drawn GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH_UM = 20.0

# layer name, wide above (um), parallel run above (um), least space (um)
WIDE_METAL = [
    ("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]
NEEDED = ["Activ", "pSD", "NWell", "nSD.block", "PWell.block"] + [f"Metal{n}" for n in range(1, 6)] + ["TopMetal2"]


class InputError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    """{name: (layer, datatype)} from the kit's layer properties, drawing purpose unless named."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read the layer map {path}: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        base, _, purpose = name.partition(".")
        key = base if purpose == "drawing" else name
        layers.setdefault(key, (int(layer), int(datatype)))
    if missing := [name for name in NEEDED if name not in layers]:
        raise InputError(f"the layer map {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path, top_name=None):
    if not Path(path).is_file():
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found.merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def grown(area, distance, dbu):
    """The area widened by a distance in every direction, with a polygon inside the circle, so never too far."""
    if distance <= 0:
        return area.dup()
    sides = 64
    radius = distance / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])
    return area.minkowski_sum(disc).merged() | area


def latch_up(layout, top, layers):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    active, psd, nwell = (region(layout, top, layers, name) for name in ("Activ", "pSD", "NWell"))
    block, pwell_block = region(layout, top, layers, "nSD.block"), region(layout, top, layers, "PWell.block")
    pwell = db.Region(top.bbox()) - pwell_block - nwell
    n_plus = (active - psd - block) & pwell
    ties = (active & psd) & pwell
    lines = []
    if n_plus.is_empty():
        return True, ["LU.b: no N+ area outside a well"]
    if ties.is_empty():
        return False, [f"LU.b: {n_plus.count()} N+ areas outside a well and no substrate tie"]
    beyond = n_plus - grown(ties, TIE_REACH_UM, dbu)
    low, high = 0.0, TIE_REACH_UM
    if beyond.is_empty():
        # the farthest point, to 10 nm, by halving
        while high - low > 0.01:
            middle = (low + high) / 2
            low, high = (middle, high) if not (n_plus - grown(ties, middle, dbu)).is_empty() else (low, middle)
        lines.append(f"LU.b: {n_plus.count()} N+ areas outside a well, {ties.count()} substrate ties, "
                     f"farthest N+ point {high:.2f} um from a tie (limit {TIE_REACH_UM:g} um)")
        return True, lines
    for shape in list(beyond.each())[:5]:
        box = shape.bbox()
        lines.append(f"LU.b violated: N+ at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})..({box.right * dbu:.2f}, {box.top * dbu:.2f}) "
                     f"is farther than {TIE_REACH_UM:g} um from every substrate tie")
    return False, [f"LU.b: {beyond.count()} N+ parts farther than {TIE_REACH_UM:g} um from a substrate tie"] + lines


def wide_spacing(layout, top, layers):
    """Space beside a wide line over a long parallel run, for each metal and each width class."""
    dbu, passed, lines = layout.dbu, True, []
    for name, wide_um, run_um, space_um in WIDE_METAL:
        metal = region(layout, top, layers, name)
        half = um(layout, wide_um / 2)
        wide = metal.sized(-half).sized(half) & metal
        label = f"{name} wider than {wide_um:g} um over a run above {run_um:g} um"
        if wide.is_empty():
            lines.append(f"{label}: no such line")
            continue
        reach = um(layout, space_um) + um(layout, 1.0)
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, um(layout, run_um) + 1, None)
        spaces = sorted(pair.distance() * dbu for pair in pairs.each())
        if not spaces:
            lines.append(f"{label}: {wide.count()} wide parts, none with a neighbour within {space_um + 1:g} um")
            continue
        least = spaces[0]
        ok = least >= space_um - dbu / 2
        passed &= ok
        lines.append(f"{label}: least space {least:.3f} um (at least {space_um:g} um)" + ("" if ok else " VIOLATED"))
        if not ok:
            for pair in [pair for pair in pairs.each() if pair.distance() * dbu < space_um - dbu / 2][:5]:
                box = pair.bbox()
                lines.append(f"  {pair.distance() * dbu:.3f} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     epilog="exit status: 0 when both rules hold, 1 on a violation, 2 on a missing or unreadable input")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    parser.add_argument("--layers", type=Path, default=None, help="the kit's layer properties file")
    args = parser.parse_args(argv)
    try:
        layers = read_layer_map(args.layers or default_layer_map())
        layout, top = read_layout(args.gds, args.top)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.gds}: cell {top.name}, {top.dbbox().width():.2f} um by {top.dbbox().height():.2f} um")
    results = [latch_up(layout, top, layers), wide_spacing(layout, top, layers)]
    for _, lines in results:
        print("\n".join(lines))
    passed = all(ok for ok, _ in results)
    print("rules: PASS" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
