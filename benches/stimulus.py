"""Host-side stimulus of the whole-macro decks: pin waveforms, output loads and the supply ramp."""

PERIOD_NS = 10.0
EDGE_NS = 0.1
# inputs move one host flip-flop delay after the rising edge that launched them
LAUNCH_NS = 0.3
FIRST_EDGE_NS = 5.0
RAMP_NS = 4.0
RAMP_PIECES = 20
START_TIP_V = 0.05
WORD_BITS = 16

# source impedance of every pin, a small host driver
PIN_OHMS = 200
# next stage on each output: about 10 fF of wire and one kit inverter
OUTPUT_LOAD_FF = 10

INPUT_PINS = (["CLK", "RST_N", "EN", "WE"] + [f"ADDR{bit}" for bit in range(4)]
              + [f"DIN{bit}" for bit in range(WORD_BITS)] + ["PD"] + [f"TRIM{bit}" for bit in range(3)])
OUTPUT_PINS = [f"DOUT{bit}" for bit in range(WORD_BITS)] + ["RDY"]


class Host:
    """Cycle-by-cycle host: each cycle sets the inputs sampled at its rising edge."""

    def __init__(self, trim=3, reset_ns=None):
        self.cycles = []
        self.trim = trim
        # with reset_ns, RST_N is low only until then, ahead of the first edge, and no cycle resets
        self.reset_ns = reset_ns

    def cycle(self, en=0, we=0, addr=0, din=0, pd=0, rst_n=1, clock=True, trim=None):
        self.cycles.append(dict(en=en, we=we, addr=addr, din=din, pd=pd, rst_n=rst_n,
                                clock=clock, trim=self.trim if trim is None else trim))
        return self.edge(len(self.cycles) - 1)

    def idle(self, count=1, **fields):
        for _ in range(count):
            self.cycle(**fields)

    def write(self, addr, word, **fields):
        return self.cycle(en=1, we=1, addr=addr, din=word, **fields)

    def read(self, addr, **fields):
        return self.cycle(en=1, we=0, addr=addr, **fields)

    @staticmethod
    def edge(index):
        return FIRST_EDGE_NS + index * PERIOD_NS

    def stop_ns(self):
        return self.edge(len(self.cycles))

    def levels(self, pin):
        """Logic level of a pin in each cycle."""
        values = []
        for cycle in self.cycles:
            if pin == "CLK":
                values.append(None)
            elif pin.startswith("ADDR"):
                values.append((cycle["addr"] >> int(pin[4:])) & 1)
            elif pin.startswith("DIN"):
                values.append((cycle["din"] >> int(pin[3:])) & 1)
            elif pin.startswith("TRIM"):
                values.append((cycle["trim"] >> int(pin[4:])) & 1)
            else:
                values.append(cycle[{"RST_N": "rst_n", "EN": "en", "WE": "we", "PD": "pd"}[pin]])
        return values

    def pwl(self, pin):
        points = []
        if pin == "CLK":
            points.append((0.0, 0))
            for index, cycle in enumerate(self.cycles):
                if cycle["clock"]:
                    rise = self.edge(index)
                    fall = rise + PERIOD_NS / 2
                    points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
        elif pin == "RST_N" and self.reset_ns is not None:
            if not all(self.levels(pin)) or self.reset_ns >= self.edge(0):
                raise ValueError("an early reset release needs every cycle out of reset")
            points += [(0.0, 0), (self.reset_ns, 0), (self.reset_ns + EDGE_NS, 1)]
        else:
            levels = self.levels(pin)
            # static pins move in the low phase, clear of any access
            launch = 0.75 * PERIOD_NS if pin.startswith("TRIM") else LAUNCH_NS
            points.append((0.0, levels[0]))
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    change = self.edge(index - 1) + launch
                    points += [(change, levels[index - 1]), (change + EDGE_NS, levels[index])]
        text = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
        return f"pwl({text})"


def ramp_points(pieces=RAMP_PIECES):
    points = []
    for index in range(pieces + 1):
        share = index / pieces
        level = share * share * (3 - 2 * share)
        points.append(f"{RAMP_NS * share:.3f}n {{{level:.4f}*vdd}}")
    return " ".join(points)


def supply_line():
    return f"Vsupply supply 0 pwl({ramp_points()})"


def cell_start_lines(stored, rows=16, columns=WORD_BITS, prefix="xsram.xarray"):
    """A small charge on one storage node of every cell, which tips it to STORED(row) at power-up.

    Corner runs carry no mismatch, so without it every cell would rise through the supply ramp
    balanced at its metastable point and all 256 would resolve at once.
    """
    lines = []
    for row in range(rows):
        for column in range(columns):
            node = "q" if (stored(row) >> column) & 1 else "qb"
            lines.append(f".ic v({prefix}.xcol{column}.xcell{row}.{node})={START_TIP_V}")
    return lines


def pin_lines(host, pins=INPUT_PINS):
    lines = []
    for pin in pins:
        name = pin.lower()
        lines.append(f"V{name} {name}_src 0 {host.pwl(pin)}")
        lines.append(f"R{name} {name}_src {name} {PIN_OHMS}")
    return lines


def load_lines(pins=OUTPUT_PINS):
    lines = []
    for pin in pins:
        name = pin.lower()
        lines.append(f"C{name} {name} 0 {OUTPUT_LOAD_FF}f")
        lines.append(f"Xload_{name} {name}_next {name} vhost 0 sg13g2_inv_1")
    return lines
