import os
import struct
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
# the script needs the klayout module, which the kit's interpreter has
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# kit layer numbers, typed from its layer map
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def real8(value):
    """A positive number in GDS's base-16 floating point."""
    exponent = 64
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    while value >= 1:
        value /= 16
        exponent += 1
    return bytes([exponent]) + round(value * 2**56).to_bytes(7, "big")


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def write_gds(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um, written on a 1 nm grid."""
    dates = struct.pack(">12h", *[0] * 12)
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, dates) + record(0x02, 0x06, text("TEST"))
    data += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    data += record(0x05, 0x02, dates) + record(0x06, 0x06, text("top"))
    for layer, datatype, x1, y1, x2, y2 in boxes:
        points = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in points)
        data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer)) + record(0x0E, 0x02, struct.pack(">h", datatype))
        data += record(0x10, 0x03, xy) + record(0x11, 0x00)
    data += record(0x07, 0x00) + record(0x04, 0x00)
    path.write_bytes(data)
    return path


def run(path, *extra):
    result = subprocess.run([PYTHON, str(RULES), str(path), *extra], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def box(layer, x1, y1, x2, y2):
    return (*layer, x1, y1, x2, y2)


def n_plus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def clean():
    # N+ 15 to 16 um from the tie, wide metal1 0.23 um from a neighbour, wide metal2 0.25 um
    return (n_plus(0, 0, 1, 1) + tie(16, 0, 17, 1)
            + [box(METAL1, 0, 5, 0.4, 8), box(METAL1, 0.63, 5, 0.79, 8)]
            + [box(METAL2, 0, 10, 0.5, 13), box(METAL2, 0.75, 10, 0.95, 13)])


def test_clean_layout_passes(tmp_path):
    code, output = run(write_gds(tmp_path / "clean.gds", clean()))
    assert code == 0, output
    assert "farthest N+ point 16.0" in output
    assert "Metal1 wider than 0.3 um over a run above 1 um: least space 0.230" in output
    assert "Metal2 wider than 0.39 um over a run above 1 um: least space 0.250" in output


def test_n_plus_beyond_reach_of_every_tie_fails(tmp_path):
    code, output = run(write_gds(tmp_path / "far.gds", n_plus(0, 0, 1, 1) + tie(25, 0, 26, 1)))
    assert code == 1, output
    assert "LU.b violated" in output


def test_every_part_of_an_n_plus_area_counts(tmp_path):
    # the strip's near end is 15 um from the tie and its far end 25 um
    code, output = run(write_gds(tmp_path / "strip.gds", n_plus(0, 0, 10, 1) + tie(25, 0, 26, 1)))
    assert code == 1, output
    assert "LU.b violated" in output


def test_n_plus_in_a_well_is_no_substrate_device(tmp_path):
    layout = n_plus(0, 0, 1, 1) + tie(16, 0, 17, 1) + n_plus(40, 0, 41, 1) + [box(NWELL, 39, -1, 42, 2)]
    code, output = run(write_gds(tmp_path / "well.gds", layout))
    assert code == 0, output


def test_metal1_too_close_to_a_wide_line_fails(tmp_path):
    layout = tie(0, 0, 1, 1) + [box(METAL1, 0, 5, 0.4, 8), box(METAL1, 0.6, 5, 0.76, 8)]
    code, output = run(write_gds(tmp_path / "metal1.gds", layout))
    assert code == 1, output
    assert "least space 0.200 um (at least 0.22 um) VIOLATED" in output


def test_short_run_or_narrow_line_keeps_the_plain_space(tmp_path):
    short = tie(0, 0, 1, 1) + [box(METAL1, 0, 5, 0.4, 8), box(METAL1, 0.6, 5, 0.76, 5.8)]
    narrow = tie(0, 0, 1, 1) + [box(METAL1, 0, 5, 0.3, 8), box(METAL1, 0.5, 5, 0.66, 8)]
    for name, layout in (("short", short), ("narrow", narrow)):
        code, output = run(write_gds(tmp_path / f"{name}.gds", layout))
        assert code == 0, name + output


def test_metal2_too_close_to_a_wide_line_fails(tmp_path):
    layout = tie(0, 0, 1, 1) + [box(METAL2, 0, 5, 0.5, 8), box(METAL2, 0.73, 5, 0.93, 8)]
    code, output = run(write_gds(tmp_path / "metal2.gds", layout))
    assert code == 1, output
    assert "Metal2 wider than 0.39 um over a run above 1 um: least space 0.230" in output


def test_very_wide_metal3_needs_0_6_um(tmp_path):
    near = tie(0, 0, 1, 1) + [box(METAL3, 0, 5, 12, 17), box(METAL3, 12.5, 5, 12.7, 17)]
    far = tie(0, 0, 1, 1) + [box(METAL3, 0, 5, 12, 17), box(METAL3, 12.65, 5, 12.85, 17)]
    code, output = run(write_gds(tmp_path / "near.gds", near))
    assert code == 1, output
    assert "Metal3 wider than 10 um over a run above 10 um: least space 0.500" in output
    code, output = run(write_gds(tmp_path / "far.gds", far))
    assert code == 0, output


def test_wide_topmetal2_needs_5_um(tmp_path):
    near = tie(0, 0, 1, 1) + [box(TOPMETAL2, 0, 5, 6, 65), box(TOPMETAL2, 10, 5, 12, 65)]
    far = tie(0, 0, 1, 1) + [box(TOPMETAL2, 0, 5, 6, 65), box(TOPMETAL2, 11.2, 5, 13.2, 65)]
    code, output = run(write_gds(tmp_path / "near.gds", near))
    assert code == 1, output
    assert "least space 4.000 um (at least 5 um) VIOLATED" in output
    code, output = run(write_gds(tmp_path / "far.gds", far))
    assert code == 0, output


def test_missing_or_garbled_input_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2 and "no GDS" in output
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    code, output = run(garbled)
    assert code == 2, output
    code, output = run(write_gds(tmp_path / "clean.gds", clean()), "--layers", str(tmp_path / "absent.lyp"))
    assert code == 2 and "layer map" in output
