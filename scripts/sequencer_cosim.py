#!/usr/bin/env python3
"""Write the d_cosim view of the sequencer, with bridge timing from the kit's Liberty."""

import argparse
import re
import sys
from pathlib import Path

INPUTS = ["CLK", "RST_N", "EN", "WE_IN", "A_IN0", "A_IN1", "A_IN2", "A_IN3", "PD"]
OUTPUTS = ["A0", "A1", "A2", "A3", "RWL_EN", "WWL_EN", "WE", "PRE_N", "SENSE_START",
           "CLAMP", "SLEEP", "SLEEP_MAIN", "RDY"]
ADDRESS = ["A0", "A1", "A2", "A3"]
POWER = ["CLAMP", "SLEEP", "SLEEP_MAIN", "RDY"]

GATE = "sg13g2_and2_1"
LATCH = "sg13g2_dllrq_1"
FLOP = "sg13g2_dfrbpq_1"
BUFFER = "sg13g2_buf_2"

# input slew at the clock gates, the nearest table row to the benches' edges
CLOCK_SLEW_NS = 0.0966


def group(text, head):
    """Return the body of every Liberty group whose header matches head."""
    bodies = []
    for match in re.finditer(head, text):
        start = text.index("{", match.end())
        depth = 0
        for end in range(start, len(text)):
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    bodies.append(text[start + 1:end])
                    break
    return bodies


def cell(text, name):
    bodies = group(text, r"\bcell \(\"?%s\"?\)" % re.escape(name))
    if len(bodies) != 1:
        sys.exit("%s: cell %s not found once in the Liberty" % (sys.argv[0], name))
    return bodies[0]


def attribute(text, name):
    match = re.search(r"\b%s : ([-\d.eE]+)" % name, text)
    if not match:
        sys.exit("%s: no %s in the Liberty" % (sys.argv[0], name))
    return float(match.group(1))


def pin_capacitance(library, cell_name, pin):
    pins = group(cell(library, cell_name), r"\bpin \(\"?%s\"?\)" % pin)
    return attribute(pins[0], "capacitance")


def numbers(line):
    return [float(value) for value in line.replace("\\", " ").split(",")]


def lookup(table, slew, load):
    """Value at an exact slew row, interpolated linearly along the load axis."""
    slews = numbers(re.search(r'index_1 \("([^"]+)"\)', table).group(1))
    loads = numbers(re.search(r'index_2 \("([^"]+)"\)', table).group(1))
    rows = [numbers(row) for row in re.findall(r'"([^"]+)"', table.split("values", 1)[1])]
    row = rows[min(range(len(slews)), key=lambda index: abs(slews[index] - slew))]
    row_slew = slews[min(range(len(slews)), key=lambda index: abs(slews[index] - slew))]
    load = min(max(load, loads[0]), loads[-1])
    for index in range(len(loads) - 1):
        if loads[index] <= load <= loads[index + 1]:
            weight = (load - loads[index]) / (loads[index + 1] - loads[index])
            value = row[index] + weight * (row[index + 1] - row[index])
            return value, row_slew, loads[index], loads[index + 1]
    raise ValueError("load outside the table")


def arc(library, cell_name, pin, related, kind, slew, load):
    """Largest value of one table kind over every arc from related to pin."""
    best = None
    for pin_body in group(cell(library, cell_name), r"\bpin \(\"?%s\"?\)" % pin):
        for timing in group(pin_body, r"\btiming \(\)"):
            if not re.search(r'related_pin : "%s"' % related, timing):
                continue
            for table in group(timing, r"\b%s \(\w+\)" % kind):
                result = lookup("%s { %s }" % (kind, table), slew, load)
                if best is None or result[0] > best[0]:
                    best = result
    if best is None:
        sys.exit("%s: no %s arc %s to %s of %s" % (sys.argv[0], kind, related, pin, cell_name))
    return best


def source(cell_name, kind, related, pin, result, load):
    value, slew, low, high = result
    return "%s %s %s to %s, %.4g ns slew row, %.4g pF between the %.4g and %.4g pF columns" % (
        cell_name, kind, related, pin, slew, load, low, high)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, help="typical Liberty of the kit")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--vvp", required=True, help="compiled Icarus design")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    library = Path(arguments.liberty).read_text()
    header = library.split("cell (", 1)[0]
    threshold = attribute(header, "input_threshold_pct_rise") / 100.0
    if attribute(header, "input_threshold_pct_fall") / 100.0 != threshold:
        sys.exit("%s: rise and fall input thresholds differ" % sys.argv[0])
    slew_span = (attribute(header, "slew_upper_threshold_pct_rise")
                 - attribute(header, "slew_lower_threshold_pct_rise")) / 100.0
    fall_span = (attribute(header, "slew_upper_threshold_pct_fall")
                 - attribute(header, "slew_lower_threshold_pct_fall")) / 100.0

    gate_load = pin_capacitance(library, GATE, "A")
    buffer_load = pin_capacitance(library, BUFFER, "A")

    # clock gate, the last stage of every pulse
    gate_rise = arc(library, GATE, "X", "A", "cell_rise", CLOCK_SLEW_NS, buffer_load)
    gate_fall = arc(library, GATE, "X", "A", "cell_fall", CLOCK_SLEW_NS, buffer_load)
    gate_delay = max(gate_rise, gate_fall)
    gate_kind = "cell_rise" if gate_delay is gate_rise else "cell_fall"
    gate_slew = arc(library, GATE, "X", "A", "rise_transition", CLOCK_SLEW_NS, buffer_load)[0]
    edge_rise = arc(library, GATE, "X", "A", "rise_transition", CLOCK_SLEW_NS, buffer_load)
    edge_fall = arc(library, GATE, "X", "A", "fall_transition", CLOCK_SLEW_NS, buffer_load)

    # address latches, opened by a gate on the clock
    latch_rise = arc(library, LATCH, "Q", "GATE_N", "cell_rise", gate_slew, buffer_load)
    latch_fall = arc(library, LATCH, "Q", "GATE_N", "cell_fall", gate_slew, buffer_load)
    latch_delay = max(latch_rise, latch_fall)
    latch_kind = "cell_rise" if latch_delay is latch_rise else "cell_fall"

    # power state, flip-flops on the gated clock with a gate after them
    flop_rise = arc(library, FLOP, "Q", "CLK", "cell_rise", gate_slew, gate_load)
    flop_fall = arc(library, FLOP, "Q", "CLK", "cell_fall", gate_slew, gate_load)
    flop_delay = max(flop_rise, flop_fall)
    flop_kind = "cell_rise" if flop_delay is flop_rise else "cell_fall"

    kit_cells = Path(arguments.cells).resolve()
    vvp = Path(arguments.vvp).resolve()
    liberty = Path(arguments.liberty).name
    digital_in = ["%s_digital" % name.lower() for name in INPUTS]
    digital_out = ["%s_digital" % name.lower() for name in OUTPUTS]
    late = {name: "%s_late" % name.lower() for name in ADDRESS + POWER}
    dac_in = [late.get(name, "%s_digital" % name.lower()) for name in OUTPUTS]
    analog_out = ["%s_bridge" % name.lower() for name in OUTPUTS]

    lines = [
        "* generated by scripts/sequencer_cosim.py from rtl/sequencer.sv, do not edit",
        "* timing from %s" % liberty,
        ".include %s" % kit_cells,
        "",
        ".subckt sequencer %s VDD VSS" % " ".join(INPUTS + OUTPUTS),
        "",
        "* input thresholds",
        "* in_low and in_high at input_threshold_pct_rise and _fall (%g %%)" % (threshold * 100),
        "* 1 ps on every input, so their order at the clock is kept",
        ".model sequencer_adc adc_bridge in_low={%g*vdd} in_high={%g*vdd}" % (threshold, threshold),
        "+ rise_delay=0.001n fall_delay=0.001n",
        "Ainputs [%s]" % " ".join(INPUTS),
        "+ [%s] sequencer_adc" % " ".join(digital_in),
        "",
        "* logic",
        "* delay is the clock gate on every pulse, %s" % source(
            GATE, gate_kind, "A", "X", gate_delay, buffer_load),
        ".model sequencer_rtl d_cosim simulation=\"ivlng\" sim_args=[\"%s\"]" % vvp,
        "+ delay=%.4gn" % gate_delay[0],
        "Alogic [%s]" % " ".join(digital_in),
        "+ [%s] sequencer_rtl" % " ".join(digital_out),
        "",
        "* later outputs",
        "* the address adds the latch, %s" % source(
            LATCH, latch_kind, "GATE_N", "Q", latch_delay, buffer_load),
        "* the power state adds the flip-flop and the gate after it,",
        "* %s" % source(FLOP, flop_kind, "CLK", "Q", flop_delay, gate_load),
        "* input slew %.4g ns is the %s rise_transition at its load" % (gate_slew, GATE),
        ".model sequencer_address d_buffer rise_delay=%.4gn fall_delay=%.4gn input_load=0" % (
            latch_delay[0], latch_delay[0]),
        ".model sequencer_power d_buffer rise_delay=%.4gn fall_delay=%.4gn input_load=0" % (
            flop_delay[0] + gate_delay[0], flop_delay[0] + gate_delay[0]),
    ]
    for name in ADDRESS + POWER:
        model = "sequencer_address" if name in ADDRESS else "sequencer_power"
        lines.append("Alate_%s %s_digital %s %s" % (name.lower(), name.lower(), late[name], model))
    lines += [
        "",
        "* output edges",
        "* t_rise and t_fall are the gate's 20 to 80 % slews stretched to full swing",
        "* rise %s" % source(GATE, "rise_transition", "A", "X", edge_rise, buffer_load),
        "* fall %s" % source(GATE, "fall_transition", "A", "X", edge_fall, buffer_load),
        "* input_load is the %s A pin" % BUFFER,
        ".model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}",
        "+ t_rise=%.4gn t_fall=%.4gn input_load=%.4gp" % (
            edge_rise[0] / slew_span, edge_fall[0] / fall_span, buffer_load),
        "Aoutputs [%s]" % " ".join(dac_in),
        "+ [%s] sequencer_dac" % " ".join(analog_out),
        "",
        "* output buffers on transistors",
    ]
    for name, bridge in zip(OUTPUTS, analog_out):
        lines.append("Xbuffer_%s %s %s VDD VSS %s" % (name.lower(), name, bridge, BUFFER))
    lines += [".ends sequencer", ""]
    Path(arguments.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
