"""Pin waveforms for the whole-macro benches, written as PWL sources behind kit inverters."""

EDGE_NS = 0.1
PINS = ["clk", "cs", "we"] + [f"a{i}" for i in range(6)] + [f"din{i}" for i in range(4)]


class Waveform:
    """A digital pin as a list of (time_ns, level) changes, starting low."""

    def __init__(self, start=0):
        self.changes = [(0.0, start)]

    def set(self, time_ns, level):
        if time_ns < self.changes[-1][0]:
            raise ValueError(f"change at {time_ns} ns is earlier than the last one")
        # a second setting at the same instant replaces the first, so the PWL never runs backwards
        if len(self.changes) > 1 and time_ns == self.changes[-1][0]:
            self.changes.pop()
        if level != self.changes[-1][1]:
            self.changes.append((time_ns, level))

    def pwl(self, inverted=True):
        """PWL text of the driver input: inverted, since a bench_driver inverter sits behind it."""
        points = []
        level = self.changes[0][1]
        points.append((0.0, level))
        for time_ns, new in self.changes[1:]:
            points.append((time_ns, level))
            points.append((time_ns + EDGE_NS, new))
            level = new
        text = []
        for time_ns, value in points:
            value = 1 - value if inverted else value
            text.append(f"{time_ns:.4f}n {{{value}*vdd}}")
        return " ".join(text)


def driver_lines(name, waveform, supply="vdd"):
    return [f"v_{name} {name}_n 0 pwl({waveform.pwl()})",
            f"xdrv_{name} {name}_n {name} {supply} 0 bench_driver"]


def static_lines(name, level, supply="vdd"):
    value = "0" if level else "{vdd}"
    return [f"v_{name} {name}_n 0 {value}",
            f"xdrv_{name} {name}_n {name} {supply} 0 bench_driver"]


class Sequencer:
    """Clocked accesses: inputs change just after the hold time of the previous edge."""

    def __init__(self, first_edge_ns, period_ns, hold_ns=0.3):
        self.first_edge_ns = first_edge_ns
        self.period_ns = period_ns
        self.hold_ns = hold_ns
        self.pins = {pin: Waveform() for pin in PINS}
        self.count = 0

    def edge(self, index):
        return self.first_edge_ns + index * self.period_ns

    def access(self, kind, address, value=0, clock=True):
        """Queue one cycle (kind read, write or idle) and return its rising-edge time. A read
        drives din to the inverse of the word it expects, so that a write leaking into the read
        shows in the data."""
        index = self.count
        edge = self.edge(index)
        change = edge - self.period_ns + self.hold_ns if index else edge - self.period_ns / 2
        self.pins["cs"].set(change, 0 if kind == "idle" else 1)
        self.pins["we"].set(change, 1 if kind == "write" else 0)
        for bit in range(6):
            self.pins[f"a{bit}"].set(change, (address >> bit) & 1)
        driven = value ^ 0b1111 if kind == "read" else value
        for bit in range(4):
            self.pins[f"din{bit}"].set(change, (driven >> bit) & 1)
        if clock:
            self.pins["clk"].set(edge, 1)
            self.pins["clk"].set(edge + self.period_ns / 2, 0)
        self.count += 1
        return edge


def includes(metered=False):
    top = "arntrack_metered" if metered else "arntrack"
    return [".include $ROOT/macro/bench.spice",
            ".include $ROOT/macro/array.spice",
            ".include $ROOT/macro/row_decoder.spice",
            f".include $ROOT/macro/{top}.spice"]


def macro_lines(supply="vdd", bench_supply="vdd", metered=False):
    """The macro under test, its dout pins loaded by kit inverters and 10 fF of wire."""
    top = "arntrack_metered" if metered else "arntrack"
    lines = ["xdut clk cs we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3",
             f"+ trim0 trim1 trim2 wake {supply} 0 {top}"]
    lines += [f"xload{bit} dout{bit} {bench_supply} 0 bench_load" for bit in range(4)]
    return lines


def trim_lines(code, supply="vdd"):
    lines = []
    for bit in range(3):
        lines += static_lines(f"trim{bit}", (code >> bit) & 1, supply)
    return lines


def cell_node(row, column):
    return f"xdut.xarray.xr{row}c{column}.q"


def image_ic_lines(image, high="vdd"):
    """.ic cards that set every cell; high is the level of a stored 1."""
    lines = []
    for row in range(image.shape[0]):
        nodes = []
        for column in range(image.shape[1]):
            level = image[row, column]
            cell = f"xdut.xarray.xr{row}c{column}"
            nodes.append(f"v({cell}.q)={{{level}*{high}}} v({cell}.qb)={{{1 - level}*{high}}}")
        lines.append(".ic " + " ".join(nodes))
    return lines


def worst_meas(name, names, scale="1e9"):
    """A param measure of the largest of several measures, scaled (seconds to ns by default)."""
    worst = names[0]
    for other in names[1:]:
        worst = f"max({worst},{other})"
    return f".meas tran {name} param='{worst}*{scale}'"
