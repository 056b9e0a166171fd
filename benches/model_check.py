#!/usr/bin/env python3
"""Block runs behind the read model at one corner, the whole-macro access that it is checked against,
and the check itself."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import macro  # noqa: E402
from measure.waves import WaveError, read_waves  # noqa: E402
from model import read  # noqa: E402

NS = 1e-9
BENCHES = ROOT / "benches"
DECKS = ROOT / "build" / "benches"
LOG_ERRORS = ("Timestep too small", "simulation(s) aborted", "Error", "error:", "failed!")
# two ngspice runs at a time, the whole macro beside the blocks
PARALLEL = 2

# threshold shift for the offset sensitivities, about two finger sigmas of the cross-coupled pair
SHIFT_V = 0.02
BISECTION_BOUND_V = 0.048
BISECTION_STEPS = 8
RESOLUTION_SPLITS_V = (0.05, 0.2)
# delay-line deck: one enable pulse a code
DELAY_PERIOD_NS = 5.0
DELAY_FIRST_NS = 1.0
# word line sampled from the enable copy until past the longest sense delay
WORDLINE_STEP_NS = 0.01
WORDLINE_SAMPLES = 201
# precharge counts as released when its control is within 10 % of the rail
RELEASE_SHARE = 0.9
# read-current deck: RWL ramp and the levels kept from it
CURRENT_RAMP_NS = (2.0, 7.0)
CURRENT_POINTS = 45

# the sense amplifier's matched groups, each found in the extracted netlist by its gate and channel
GROUPS = {
    "input_left": ("nmos", "BL", {"left_inner", "tail"}),
    "input_right": ("nmos", "BLB", {"right_inner", "tail"}),
    "cross_n_left": ("nmos", "right_out", {"left_out", "left_inner"}),
    "cross_n_right": ("nmos", "left_out", {"right_out", "right_inner"}),
    "cross_p_left": ("pmos", "right_out", {"left_out", "VDDP"}),
    "cross_p_right": ("pmos", "left_out", {"right_out", "VDDP"}),
}


# the sense amplifier is drawn as two mirror halves, so only the left groups are shifted and each right
# group takes its twin's sensitivity with the sign turned; a run at ss with both sides shifted gave
# 0.994 and -0.994 for the input pair and 0.77 and -0.77 for the cross-coupled nmos
SHIFTED = ["input_left", "cross_n_left", "cross_p_left"]
TWINS = {"input_right": "input_left", "cross_n_right": "cross_n_left", "cross_p_right": "cross_p_left"}


class BenchError(Exception):
    pass


def environment():
    try:
        return (float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"environment: {error}") from None


def body(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return lines[0], [line.replace("$PDK_ROOT", pdk).replace("$ROOT", str(ROOT)) for line in lines[1:]]


def deck(title, header, netlist, lines, extra=()):
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, *lines]) + "\n"


def plain_deck(path, header, netlist, extra=()):
    title, lines = body(path)
    return deck(title, header, netlist, lines, extra)


# sense amplifier with gate shifts

def subckt(netlist_text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def device_parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def shifted_sense_amp(text):
    """The sense amplifier with one gate source on each matched group, and the groups' fingers.

    A source in series with a group's gate moves its threshold, positive for a higher |Vth|.
    """
    lines = text.splitlines()
    out = [lines[0].replace("sense_amp", "sense_amp_shifted", 1)]
    fingers = {name: [] for name in GROUPS}
    for line in lines[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            out.append(line)
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        kind = "nmos" if model.endswith("nmos") else "pmos" if model.endswith("pmos") else None
        for name, (group_kind, group_gate, channel) in GROUPS.items():
            if kind == group_kind and gate == group_gate and {drain, source} == channel:
                parameters = device_parameters(words[6:])
                fingers[name].append((spice_number(parameters["w"]), spice_number(parameters["l"])))
                words[2] = f"shift_{name}"
                break
        out.append(" ".join(words))
    for name, (kind, gate, _) in GROUPS.items():
        out.append(f"Vshift_{name} shift_{name} {gate} 0")
    out.append(".ends sense_amp_shifted")
    for name, found in fingers.items():
        if not found or len(set(found)) != 1:
            raise BenchError(f"group {name}: fingers {found} are not one matched set")
    return "\n".join(out), {name: found for name, found in fingers.items()}


def sense_control(supply):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "let unclean = 0",
             "save v(dout) v(sae) v(xsense.left_out) v(xsense.right_out)",
             f"let supply = {supply}", f"let threshold = {supply / 2}",
             "let low = 0", "let high = 0", "let trial = 0", "let faults = 0", "let split_now = 0",
             "let level = -1", "let decision = 0", "let clean = 0", "let offset = 0",
             "let bl_level = 0", "let blb_level = 0"]
    configurations = [("baseline", None)] + [(name, name) for name in SHIFTED]
    for label, shifted in configurations:
        for name, (kind, _, _) in GROUPS.items():
            value = 0.0 if name != shifted else (-SHIFT_V if kind == "nmos" else SHIFT_V)
            lines.append(f"alter v.xsense.vshift_{name} dc = {value}")
        lines += [f"let low = -{BISECTION_BOUND_V}", f"let high = {BISECTION_BOUND_V}", "let trial = 0",
                  "let faults = 0", f"while trial lt {BISECTION_STEPS}",
                  "  let split_now = (low + high)/2", "  let bl_level = supply", "  let blb_level = supply",
                  "  if split_now gt 0", "    let blb_level = supply - split_now", "  else",
                  "    let bl_level = supply + split_now", "  end",
                  "  alter vpre_bl dc = $&bl_level", "  alter vpre_blb dc = $&blb_level",
                  "  tran 50p 2.2n", "  let level = v(dout)[length(v(dout)) - 1]",
                  "  let decision = level gt threshold",
                  "  let clean = (abs(level) lt 0.2*threshold) | (level gt 1.8*threshold)",
                  "  if clean eq 0", "    let unclean = unclean + 1", "  end",
                  "  if decision eq 1", "    let high = split_now", "  else", "    let low = split_now", "  end",
                  "  destroy all", "  let trial = trial + 1", "end",
                  f"if high eq {BISECTION_BOUND_V}", "  let faults = faults + 1", "end",
                  f"if low eq -{BISECTION_BOUND_V}", "  let faults = faults + 1", "end",
                  "if faults eq 0", "  let offset = 500*(low + high)", f'  echo "offset_{label}_mv = $&offset"',
                  "else", f'  echo "error: offset {label} never left an end of the range"', "end"]
    lines.append('echo "unclean_trials = $&unclean"')
    for name in GROUPS:
        lines.append(f"alter v.xsense.vshift_{name} dc = 0")
    for split_v in RESOLUTION_SPLITS_V:
        lines += [f"alter vpre_bl dc = {supply}", f"alter vpre_blb dc = {supply - split_v}",
                  f"alter @vstep_bl[pwl] = [ 0 0 2.5n 0 2.55n {-split_v} ]",
                  f"alter @vstep_blb[pwl] = [ 0 0 2.5n 0 2.55n {split_v} ]",
                  "tran 10p 4.8n",
                  f"wrdata resolution_{round(split_v * 1e3)}.data v(sae) v(xsense.left_out) v(xsense.right_out) v(dout)",
                  "destroy all"]
    return lines + [".endc", ".end"]


def sense_deck(header, netlist, supply):
    netlist_text = netlist.read_text()
    shifted, fingers = shifted_sense_amp(subckt(netlist_text, "sense_amp"))
    title, lines = body(BENCHES / "sense_offset.sp")
    text = "\n".join(lines)
    circuit = text[text.index("* supplies"):text.index(".control")]
    circuit = re.sub(r"^(Xsense .*) sense_amp$", r"\1 sense_amp_shifted", circuit, flags=re.M)
    replacements = {
        "Vpre_bl vddp_bl 0 {vdd}": "Vpre_bl vddp_bl step_bl {vdd}\nVstep_bl step_bl 0 pwl(0 0)",
        "Vpre_blb vddp_blb 0 {vdd}": "Vpre_blb vddp_blb step_blb {vdd}\nVstep_blb step_blb 0 pwl(0 0)",
        "pwl(0 0 0.4n 0 0.45n {vdd})": "pwl(0 0 0.4n 0 0.45n {vdd} 2.4n {vdd} 2.45n 0 3.4n 0 3.45n {vdd})",
        "pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)":
            "pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 3.6n 0 3.65n {vdd} 4.6n {vdd} 4.65n 0)",
    }
    for old, new in replacements.items():
        if circuit.count(old) != 1:
            raise BenchError(f"the offset deck no longer holds exactly one '{old}'")
        circuit = circuit.replace(old, new)
    if "sense_amp_shifted" not in circuit:
        raise BenchError("the offset deck has no sense amplifier line")
    includes = [line for line in lines if line.startswith(".include")]
    text = deck("sense amplifier offset, threshold sensitivities and resolution, on the column's bitlines",
                header, netlist, [shifted, *circuit.splitlines(), *sense_control(supply)], includes)
    return text, fingers


# runs

def run_all(jobs, folder):
    """Runs (name, text) decks, PARALLEL at a time, and returns each one's CPU seconds."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    env = dict(os.environ, PDK="ihp-sg13g2")
    waiting, running, cpu, failures = list(jobs), {}, {}, []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name, text = waiting.pop(0)
            work = folder / name
            work.mkdir(parents=True, exist_ok=True)
            (work / "run.sp").write_text(text)
            shutil.copy(spiceinit, work / ".spiceinit")
            log = open(work / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                       stderr=subprocess.STDOUT, env=env)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        text = (folder / name / "run.log").read_text(errors="replace")
        marker = next((marker for marker in LOG_ERRORS if marker in text), None)
        if code != 0:
            failures.append(f"{name}: ngspice exited with {code}")
        elif marker:
            failures.append(f"{name}: ngspice reported '{marker}'")
    if failures:
        raise BenchError("; ".join(failures))
    return cpu


def echoed(folder, names):
    text = (folder / "run.log").read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{folder.name}: '{name}' printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{folder.name}: '{name}' is '{found[0]}'") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{folder.name}: '{name}' is not finite")
    return values


# figures of each run

def crossing(waves, name, level, start, stop, direction):
    found = waves.first_crossing(name, level, start, stop, direction)
    if found is None:
        raise BenchError(f"{name} does not cross {level:.3f} V between {start / NS:.2f} and {stop / NS:.2f} ns")
    return found


def schedule(name):
    path = DECKS / f"{name}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    return data["period_ns"] * NS, data["reads"]


def start_delays(folder, supply):
    """Clock to the decoder's enable copy, in each read of the path deck."""
    period, reads = schedule("model_path")
    waves = read_waves(folder / "waves.data")
    half = supply / 2
    delays = []
    for read_entry in reads:
        edge = read_entry["edge_ns"] * NS
        clock = crossing(waves, "v(clk)", half, edge - period / 4, edge + period / 4, +1)
        delays.append(crossing(waves, "v(rwl_en_d)", half, clock, edge + period / 2, +1) - clock)
    return delays


def line_delays(folder, supply):
    """The delay line's delay at each code, the word line's delay and the precharge release, all from
    the decoder's enable copy, with the word line's waveform averaged over the pulses."""
    waves = read_waves(folder / "waves.data")
    half = supply / 2
    sense, wordline, release, shapes = [], [], [], []
    offsets = np.arange(WORDLINE_SAMPLES) * WORDLINE_STEP_NS * NS
    for code in range(read.TRIM_CODES):
        start = (DELAY_FIRST_NS + DELAY_PERIOD_NS * code) * NS
        enable = crossing(waves, "v(rwl_en_d)", half, start, start + DELAY_PERIOD_NS * NS / 2, +1)
        stop = start + DELAY_PERIOD_NS * NS * 0.6
        sense.append(crossing(waves, "v(sae)", half, enable, stop, +1) - enable)
        wordline.append(crossing(waves, "v(rwl0)", half, enable, stop, +1) - enable)
        release.append(crossing(waves, "v(pre_n_col)", RELEASE_SHARE * supply, enable - 0.5 * NS, stop, +1) - enable)
        shapes.append([waves.at("v(rwl0)", enable + offset) for offset in offsets])
    shape = np.mean(shapes, axis=0)
    wave = [[float(offset), float(level)] for offset, level in zip(offsets, shape)]
    return sense, wordline, release, wave


def cell_current(folder, supply):
    """Read current of the cell against its word-line level, from the slow RWL ramp."""
    waves = read_waves(folder / "cell_current.data")
    inside = (waves.time >= CURRENT_RAMP_NS[0] * NS) & (waves.time <= CURRENT_RAMP_NS[1] * NS)
    level, current = waves["v(rwl)"][inside], waves["cell_current"][inside]
    if level.size < CURRENT_POINTS or np.any(np.diff(level) < 0) or level[0] > 0.01 * supply \
            or level[-1] < 0.99 * supply:
        raise BenchError("the word-line ramp of the read-current deck does not rise from 0 to the supply")
    levels = np.linspace(0.0, supply, CURRENT_POINTS)
    return [[float(value), float(np.interp(value, level, current))] for value in levels]


def resolution(folder, split_v, supply):
    """Decision and output delays of the two reads of one split, the first raising DOUT, the second lowering it."""
    waves = read_waves(folder / f"resolution_{round(split_v * 1e3)}.data")
    half = supply / 2
    decisions, outputs = [], []
    for start, direction in ((0.5 * NS, +1), (3.5 * NS, -1)):
        sense = crossing(waves, "v(sae)", half, start, start + 1.0 * NS, +1)
        falls = [waves.first_crossing(name, half, sense, start + 1.2 * NS, -1)
                 for name in ("v(xsense.left_out)", "v(xsense.right_out)")]
        falls = [value for value in falls if value is not None]
        if not falls:
            raise BenchError(f"the StrongARM did not decide at {split_v * 1e3:.0f} mV")
        decided = min(falls)
        output = crossing(waves, "v(dout)", half, decided, start + 1.3 * NS, direction)
        decisions.append(decided - sense)
        outputs.append(output - decided)
    return max(decisions), max(outputs)


def macro_access(folder, supply):
    """Clock to the last DOUT bit, and clock to the enable copy, of each coded read of the whole macro.

    The access is None for a read that returned a wrong word or left a bit unmoved.
    """
    period, reads = schedule("model_access")
    waves = read_waves(folder / "waves.data")
    results = {}
    for entry in reads:
        if entry["code"] is None:
            continue
        item = macro.Read(entry["edge_ns"] * NS, entry["word"], entry["previous"], entry["code"])
        access = macro.access_time(waves, item, supply, period)
        clock = crossing(waves, "v(clk)", supply / 2, item.edge - period / 4, item.edge + period / 4, +1)
        enable = crossing(waves, "v(xsram.rwl_en_d)", supply / 2, clock, item.edge + period / 2, +1)
        # SAE is looked for from the clock, so a sense enable that fires ahead of the enable copy
        # still gives a (negative) sense delay
        sense = crossing(waves, "v(xsram.sae)", supply / 2, clock, item.edge + period / 2, +1)
        results[item.code] = {"access": access, "start": enable - clock, "sense_delay": sense - enable}
    return results


def offset_groups(offsets, fingers):
    groups = []
    for name, found in fingers.items():
        width, length = found[0]
        shifted = TWINS.get(name, name)
        sensitivity = (offsets[f"offset_{shifted}_mv"] - offsets["offset_baseline_mv"]) * 1e-3 / SHIFT_V
        if name in TWINS:
            sensitivity = -sensitivity
        groups.append({"name": name, "kind": GROUPS[name][0], "count": len(found), "width": width,
                       "length": length, "sensitivity": sensitivity})
    return groups


def main():
    try:
        supply, header, netlist, folder = environment()
        sense_text, fingers = sense_deck(header, netlist, supply)
        jobs = [("macro", plain_deck(BENCHES / "model_access.sp", header, netlist)),
                ("path", plain_deck(BENCHES / "model_path.sp", header, netlist)),
                ("sense", sense_text),
                ("delay", plain_deck(BENCHES / "model_delay.sp", header, netlist, [stdcell_include()])),
                ("column", plain_deck(BENCHES / "model_column.sp", header, netlist)),
                ("noise", plain_deck(BENCHES / "sense_noise.sp", header, netlist))]
        cpu = run_all(jobs, folder)

        column = echoed(folder / "column", ["read_current_a", "bitline_f", "read_q_v"])
        if column["read_q_v"] < supply / 2:
            raise BenchError("the read-current cell did not hold its 1")
        offsets = echoed(folder / "sense", [f"offset_{label}_mv" for label in ["baseline", *SHIFTED]]
                         + ["unclean_trials"])
        groups = offset_groups(offsets, fingers)
        noise = echoed(folder / "noise", ["noise_uv"])["noise_uv"] * 1e-6
        small, large = RESOLUTION_SPLITS_V
        small_time, _ = resolution(folder / "sense", small, supply)
        large_time, output_large = resolution(folder / "sense", large, supply)
        output = max(output_large, resolution(folder / "sense", small, supply)[1])
        sense_delay, wordline, release, wave = line_delays(folder / "delay", supply)
        current_curve = cell_current(folder / "column", supply)
        starts = start_delays(folder / "path", supply)
        simulated = macro_access(folder / "macro", supply)
    except (BenchError, WaveError, OSError, read.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "supply": supply,
        "read_current": column["read_current_a"], "bitline_capacitance": column["bitline_f"],
        "cell_current": current_curve, "start_delay": sum(starts) / len(starts),
        "wordline_delay": sum(wordline) / len(wordline), "wordline": wave,
        "precharge_release": sum(release) / len(release),
        "sense_delay": sense_delay, "resolution_split": large, "resolution_time": large_time,
        "regeneration_constant": read.regeneration_constant(small, small_time, large, large_time),
        "output_delay": output, "offset_mean": offsets["offset_baseline_mv"] * 1e-3,
        "offset_sigma": read.offset_sigma(groups), "offset_groups": groups, "noise_sigma": noise,
    }
    try:
        predictions = {code: read.predict(parameters, code) for code in range(read.TRIM_CODES)}
        pairs = {code: (predictions[code]["access"], values["access"]) for code, values in simulated.items()}
        failed = [code for code, (_, access) in pairs.items() if access is None]
        error, _ = read.worst_error(list(pairs.values()))
    except read.ModelError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    figures = {"access_error_pct": error, "failed_reads": len(failed)}
    for code, (model_access, simulated_access) in sorted(pairs.items()):
        figures[f"access_model_code{code}_ns"] = model_access / NS
        if simulated_access is not None:
            figures[f"access_sim_code{code}_ns"] = simulated_access / NS
        figures[f"access_error_code{code}_pct"] = read.pair_error((model_access, simulated_access))
        figures[f"start_sim_code{code}_ns"] = simulated[code]["start"] / NS
        figures[f"sense_delay_sim_code{code}_ns"] = simulated[code]["sense_delay"] / NS
    figures.update({
        "read_current_ua": parameters["read_current"] * 1e6,
        "bitline_ff": parameters["bitline_capacitance"] * 1e15,
        "start_ns": parameters["start_delay"] / NS,
        "wordline_ns": parameters["wordline_delay"] / NS,
        "precharge_release_ns": parameters["precharge_release"] / NS,
        "split_origin_ns": predictions[0]["origin"] / NS,
        "resolution_ns": large_time / NS,
        "regeneration_ps": parameters["regeneration_constant"] * 1e12,
        "output_ns": output / NS,
        "offset_mean_mv": parameters["offset_mean"] * 1e3,
        "offset_sigma_mv": parameters["offset_sigma"] * 1e3,
        "offset_unclean_trials": offsets["unclean_trials"],
        "noise_uv": parameters["noise_sigma"] * 1e6,
    })
    for group in groups:
        figures[f"sensitivity_{group['name']}"] = group["sensitivity"]
    for code in range(read.TRIM_CODES):
        figures[f"sense_delay_code{code}_ns"] = sense_delay[code] / NS
        figures[f"split_model_code{code}_mv"] = predictions[code]["split"] * 1e3
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def stdcell_include():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


if __name__ == "__main__":
    sys.exit(main())
