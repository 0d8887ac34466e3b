"""Block decks of the replica column's parts, for the T_SAE model: the start path to wlr1, the
replica cell's read current against its sub-bitline level, each sub-bitline's capacitance, each
stage handover's delay against the slope of its input, and the spread of its trip level."""
import pathlib

import numpy as np

from arntrack import measure, stimulus
from arntrack.column_decks import (BENCH_CELLS, KLU, PRECHARGE_END_NS, RESET_END_NS, ROOT, SENSE_AMPS_PER_SAE, START_NS,
                                   clear_of_grid, simulate)

CELLS = 8

# bench timing, ns
RAMP_NS = 4.0

# replica cell read current, metered at these drops of rbl below the supply
CELL_COPIES = 8
CELL_DROPS_V = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
CELL_STEP_NS = 1.0
HOLD_OHMS = 100

# On-cells' and off-cells' current from their wordline's rise, on a sub-bitline held at the supply:
# one column at code 7, whose eight on-cells give the on-cell's turn-on, and OFF_COLUMNS columns at
# code 0, whose seven off-cells each add the charge of their inner node. Each code-0 column's
# on-cell differs from the code-7 mean by its own mismatch, so four columns halve that error.
# An off-cell at ss_hot still draws 0.4 uA 4 ns after its wordline's rise, against a cell
# current of 12 uA, so the table runs TURN_ON_NS from start, past the slowest stage's trip.
# The columns held at half the supply give the inner node's capacitance from their settled charge,
# which needs fewer columns than the waveform. Keys are the held level as a fraction of the supply.
HOLD_LEVELS = {"f": (1.0, 4), "h": (0.5, 2)}
FULL, HALF = HOLD_LEVELS
TURN_ON_NS = 10.0
TURN_ON_STEP_S = 10e-12

# sub-bitline capacitance: a bench current drawn from an idle sub-bitline
PROBE_CURRENT_A = 100e-6
PROBE_NS = 2.0
PROBE_EDGE_S = 0.05e-9
PROBE_START_V = 0.02

# Handover ramps, V/ns, from below n = 1 at ss_hot (0.1) to above n = 8 at ff_cold (4). rbl is driven
# through a resistor, and the slope and the trip crossing are read off rbl itself. Each ramp
# drops quickly by PREDROP_V first, since nothing conducts in the stage until rbl is near its trip.
RAMP_SLOPES = (0.085, 0.18, 0.45, 1.2, 6.0)
RAMP_OHMS = 1000
PREDROP_V = 0.15
PREDROP_SLOPE = 1.0
RAMP_TAIL_NS = 1.5
# Stage 2's ramp starts STAGE2_LAG_NS later, because SAE ends stage 2's wordline through y1: on a
# shared start, SAE could pull y1 back up before wlr2 had crossed 50 %. Stage 1's handover takes
# at most about 0.6 ns on these ramps.
STAGE2_LAG_NS = 1.5
MAX_TRIP_V = 1.25
OUTPUT_NODES = {1: "xph{index}.wlr2", 2: "sae_ph{index}"}
LOWEST_TRIP_V = PREDROP_V + 0.1

# Trip level spread: copies of stage 1's tripping gate, NAND and buffer, typed from the replica
# column's own lines, on one slow ramp, precharged as in the column and with reset held off.
TRIP_COPIES = 16
TRIP_DEVICES = ("XT1E", "XT1P", "XT1C", "XY1A", "XY1B", "XY1C", "XY1D", "XY1E", "XY1F", "XB1N", "XB1P",
                "XK1N", "XK1P")
TRIP_NETS = {"run2": "vdd", "vddp": "vdd", "rbl1": "rbl", "wlr2": "out"}

# Start path spread: copies of the column's start path (its column select and local wordline
# driver), typed from the replica column's own lines, each driving the gates of eight replica cells
# as wlr1 does, with the stage-1 cut-off input held high. The drawn column's wire on pc and wlr1 is
# not in the copies, so their delay is a little short of the column's; only their spread is used.
START_COPIES = 16
START_PREFIXES = ("XCS", "XWD")
START_NETS = {"vddp": "vdd", "wlr1": "out", "cut1b": "vdd"}
START_WINDOW_NS = 3.0


# Each part runs in a deck of its own. A deck's time steps follow every event in it, so parts whose
# events fall at different times cost about half as much apart as together, and each deck stops
# when its own part is done.
RAMP_PARTS = [f"ramp{index}" for index in range(len(RAMP_SLOPES))]
PARTS = ["wordline", "cells", "probes", "trip", "start"] + RAMP_PARTS
SLOWEST = RAMP_SLOPES.index(min(RAMP_SLOPES))


def ramp_stop_ns(slope, lag_ns=0.0):
    return RAMP_NS + lag_ns + PREDROP_V / PREDROP_SLOPE + (MAX_TRIP_V - PREDROP_V) / slope + RAMP_TAIL_NS


def stop_ns(part):
    return clear_of_grid(_end_ns(part))


def _end_ns(part):
    if part in RAMP_PARTS:
        slope = RAMP_SLOPES[RAMP_PARTS.index(part)]
        return ramp_stop_ns(slope, STAGE2_LAG_NS)
    if part == "trip":
        return ramp_stop_ns(RAMP_SLOPES[SLOWEST])
    if part == "cells":
        return RAMP_NS + len(CELL_DROPS_V) * CELL_STEP_NS + 0.5
    if part == "wordline":
        return START_NS + TURN_ON_NS + 1.0
    if part == "probes":
        return RAMP_NS + PROBE_NS + RAMP_TAIL_NS
    if part == "start":
        return START_NS + START_WINDOW_NS
    raise ValueError(f"no parts deck {part!r}")


def _held_columns(label):
    """Names of the wordline deck's columns held at one level: pw at code 7, then po at code 0."""
    return [f"pw{label}"] + [f"po{label}{index}" for index in range(HOLD_LEVELS[label][1])]


def _column(name, start, sae_load=False, trim="lo lo lo", subckt="replica_column"):
    """One replica column, at code 0 unless its trim pins are given, with its own precharge
    driver, so that every column's pre_b has settled before its ramps; no part here lets its cells
    discharge their own sub-bitline."""
    lines = [f"xdpr{name} pre_b_n pre_b_{name} vdd 0 bench_driver",
             f"x{name} {start} {trim} reset sae_{name} pre_b_{name} vdd vdd 0 {subckt}"]
    if sae_load:
        lines += [f"x{name}sa{index} vdd vdd sae_{name} q_{name}{index} qb_{name}{index} vdd 0 sense_amp"
                  for index in range(SENSE_AMPS_PER_SAE)]
        lines.append(f"x{name}control sae_{name} vdd 0 bench_load")
    return lines


def _ramp(name, node, slope, vdd, lag_ns=0.0):
    """From RAMP_NS and the lag, a quick drop by PREDROP_V, then a fall at slope to ground, behind
    the source resistance."""
    begin = RAMP_NS + lag_ns
    knee = begin + PREDROP_V / PREDROP_SLOPE
    end = knee + (vdd - PREDROP_V) / slope
    return [f"v{name} {name}_src 0 pwl(0 {{vdd}} {begin:.4f}n {{vdd}} {knee:.4f}n {{vdd - {PREDROP_V}}} "
            f"{end:.4f}n 0)",
            f"r{name} {name}_src {node} {RAMP_OHMS}"]


def trip_copy_lines(schematic=ROOT / "cells" / "replica_column.spice"):
    """Subcircuit trip_copy (rbl out pre pre_b vdd vss): stage 1's handover, device for device."""
    devices = {}
    for line in pathlib.Path(schematic).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in TRIP_DEVICES:
            nets = [TRIP_NETS.get(net, net) for net in fields[1:5]]
            devices[fields[0]] = " ".join([fields[0], *nets, *fields[5:]])
    missing = [name for name in TRIP_DEVICES if name not in devices]
    if missing:
        raise ValueError(f"replica column lacks {', '.join(missing)}")
    return [".subckt trip_copy rbl out pre pre_b vdd vss", *(devices[name] for name in TRIP_DEVICES),
            ".ends trip_copy"]


def uncut_column_lines(netlist):
    """Subcircuit replica_column_uncut, with the replica column's ports: the column of the run's
    netlist, drawn and extracted or schematic, device for device, with every gate on the stage-1
    cut-off held high. A sub-bitline held below the trip level trips stage 1 as soon as
    precharge ends, and the cut-off would then keep wlr1 low."""
    lines, inside, cut = [], False, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "replica_column"]:
            lines.append(" ".join([".subckt", "replica_column_uncut", *fields[2:]]))
            inside = True
        elif inside and fields[:1] == [".ends"]:
            lines.append(".ends replica_column_uncut")
            break
        elif inside and fields:
            if fields[0].upper().startswith("X") and len(fields) > 5 and "fet" in fields[5] and fields[2] == "cut1b":
                fields[2] = "vddp"
                cut = True
            lines.append(" ".join(fields))
    if not (inside and cut and lines[-1].startswith(".ends")):
        raise ValueError("the netlist lacks the replica column or its stage-1 cut-off")
    return lines


def start_copy_lines(schematic=ROOT / "cells" / "replica_column.spice"):
    """Subcircuit start_copy (start out reset vdd vss): the column's start path, device for device,
    with eight replica cells' pass gates on its output."""
    devices = []
    for line in pathlib.Path(schematic).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(START_PREFIXES):
            nets = [START_NETS.get(net, net) for net in fields[1:5]]
            devices.append(" ".join([fields[0], *nets, *fields[5:]]))
    for prefix in START_PREFIXES:
        if not any(device.startswith(prefix) for device in devices):
            raise ValueError(f"replica column lacks its {prefix} devices")
    loads = [f"XL{index} vdd out vdd vdd vss replica_cell" for index in range(CELLS)]
    return [".subckt start_copy start out reset vdd vss", *devices, *loads, ".ends start_copy"]


def shared_lines():
    """Reset, precharge and start drivers and a low and a high level, which every parts deck carries."""
    start = stimulus.Waveform()
    start.set(START_NS, 1)
    pre_b = stimulus.Waveform()
    pre_b.set(PRECHARGE_END_NS, 1)
    reset = stimulus.Waveform(start=1)
    reset.set(RESET_END_NS, 0)

    lines = ["", "* shared pins"]
    lines += stimulus.static_lines("lo", 0)
    lines += stimulus.static_lines("hi", 1)
    lines += stimulus.driver_lines("reset", reset)
    lines += [f"v_start start_n 0 pwl({start.pwl()})", f"v_pre_b pre_b_n 0 pwl({pre_b.pwl()})",
              "xdst start_n start vdd 0 bench_driver", "xdpr pre_b_n pre_b vdd 0 bench_driver"]
    return lines


def part_lines(vdd, part, netlist):
    """Lines of one part, to follow the shared pins."""
    if part in RAMP_PARTS:
        # handover: both sub-bitlines of one column ramped, stage 2 later, start low
        index = RAMP_PARTS.index(part)
        name = f"ph{index}"
        slope = RAMP_SLOPES[index]
        lines = ["", f"* stage handovers on a {slope} V/ns ramp"] + _column(name, "lo", sae_load=True)
        for stage, lag_ns in ((1, 0.0), (2, STAGE2_LAG_NS)):
            lines += _ramp(f"r{index}_{stage}", f"x{name}.rbl{stage}", slope, vdd, lag_ns)
        return lines

    if part == "trip":
        # the copies share the slowest ramp, each with its own mismatch
        lines = ["", "* trip level copies"] + trip_copy_lines()
        lines += _ramp("trip", "triprbl", RAMP_SLOPES[SLOWEST], vdd)
        lines += ["xdtrippb pre_b_n trippb vdd 0 bench_driver", "xdtrippre trippb trippre vdd 0 bench_driver"]
        return lines + [f"xtrip{index} triprbl tripout{index} trippre trippb vdd 0 trip_copy"
                        for index in range(TRIP_COPIES)]

    if part == "start":
        # the copies share the start driver, each with its own mismatch
        lines = ["", "* start path copies"] + start_copy_lines()
        return lines + [f"xstart{index} start startout{index} reset vdd 0 start_copy" for index in range(START_COPIES)]

    if part == "wordline":
        # rbl1 held through a meter, so wlr1 rises into its cells' gates and nothing trips. At
        # code 7 every cell is on, so the meter's current shows how the on-cells turn on behind
        # their wordline. At code 0 the same meter also carries the charge that the seven
        # off-cells draw into their inner nodes, which precharge left at 0 V. Held at the supply,
        # this is the off-cells' draw in a read; held at half the supply, an off-cell's inner node
        # charges to the sub-bitline's level, which gives its capacitance.
        # The columns held at half the supply are the uncut copy, whose wlr1 stays up although
        # stage 1 trips; it is typed from the run's own column, so q keeps its drawn wire.
        lines = ["", "* the replica column without its stage-1 cut-off"] + uncut_column_lines(netlist)
        for label, (level, columns) in HOLD_LEVELS.items():
            lines += ["", f"* held at {level:g} x vdd: on-cells at code 7, then off-cells at code 0"]
            subckt = "replica_column" if label == FULL else "replica_column_uncut"
            for name in _held_columns(label):
                trim = "hi hi hi" if name.startswith("pw") else "lo lo lo"
                lines += _column(name, "start", trim=trim, subckt=subckt)
                lines += [f"vhold{name} {name}_rbl1 0 {{{level:g} * vdd}}",
                          f"rhold{name} {name}_rbl1 x{name}.rbl1 {HOLD_OHMS}"]
        return lines

    if part == "cells":
        # the replica cell reading with wl and on at the supply, rbl stepped down
        levels = " ".join(f"{RAMP_NS + index * CELL_STEP_NS:.3f}n {{vdd - {drop}}} "
                          f"{RAMP_NS + (index + 1) * CELL_STEP_NS - 0.1:.3f}n {{vdd - {drop}}}"
                          for index, drop in enumerate(CELL_DROPS_V))
        lines = ["", "* replica cell read current against rbl", f"vcellrbl cellrbl 0 pwl(0 {{vdd}} {levels})"]
        for index in range(CELL_COPIES):
            lines += [f"vcell{index} cellrbl crbl{index} 0", f"xcell{index} crbl{index} vdd vdd vdd 0 replica_cell"]
        return lines

    if part == "probes":
        # start low, so wlr1 stays low and the cells only load rbl1
        lines = ["", "* sub-bitline capacitance probes"]
        edge = PROBE_EDGE_S * 1e9
        probe = (f"pwl(0 0 {RAMP_NS}n 0 {RAMP_NS + edge}n {PROBE_CURRENT_A} {RAMP_NS + PROBE_NS}n "
                 f"{PROBE_CURRENT_A} {RAMP_NS + PROBE_NS + edge}n 0)")
        for stage in (1, 2):
            lines += _column(f"pc{stage}", "lo")
            lines.append(f"iprobe{stage} xpc{stage}.rbl{stage} 0 {probe}")
            lines.append(f".ic v(xpc{stage}.rbl1)={vdd} v(xpc{stage}.rbl2)={vdd}")

        return lines
    raise ValueError(f"no parts deck {part!r}")


def saved(part):
    if part in RAMP_PARTS:
        name = f"xph{RAMP_PARTS.index(part)}"
        nodes = [f"{name}.rbl1", f"{name}.rbl2", f"{name}.wlr2", f"sae_ph{RAMP_PARTS.index(part)}"]
    elif part == "trip":
        nodes = ["triprbl"] + [f"tripout{index}" for index in range(TRIP_COPIES)]
    elif part == "wordline":
        return ["v(start)", f"v(xpw{FULL}.wlr1)"] + [f"i(vhold{name})" for label in HOLD_LEVELS
                                                      for name in _held_columns(label)]
    elif part == "cells":
        return [f"i(vcell{index})" for index in range(CELL_COPIES)]
    elif part == "start":
        nodes = ["start"] + [f"startout{index}" for index in range(START_COPIES)]
    else:
        nodes = [f"xpc{stage}.rbl{stage}" for stage in (1, 2)]
    return [f"v({node})" for node in nodes]


def deck(header, netlist, vdd, title, lines, probes, stop, settings=()):
    """One deck of circuits that follow the shared pins; settings follow the header."""
    text = [title, f".include {header}", *settings, f".include {netlist}",
            f".include {BENCH_CELLS}", "", "vdd vdd 0 {vdd}"]
    text += shared_lines() + list(lines)
    text += ["", ".save " + " ".join(probes), KLU, f".tran 0.01n {stop:.3f}n 0 0.02n uic", ".end"]
    return "\n".join(text) + "\n"


def run(folder, header, netlist, vdd, name, title="arntrack replica parts", settings=(), extra=None):
    """Every parts deck in the run folder, and any extra decks given as {part: (lines, probes,
    stop_ns)}; returns the waves of each."""
    decks = {part: (part_lines(vdd, part, netlist), saved(part), stop_ns(part)) for part in PARTS}
    decks.update(extra or {})
    runs = []
    for part, (lines, probes, stop) in decks.items():
        stop = clear_of_grid(stop)
        text = deck(header, netlist, vdd, f"{title}: {part}", lines, probes, stop, settings)
        runs.append(simulate(folder, text, stop, f"{name}_{part}"))
    return runs


def vectors(runs):
    """Every vector of one run or of several, each with its own time axis."""
    runs = [runs] if isinstance(runs, dict) else list(runs)
    vectors = {}
    for waves in runs:
        for name, values in waves.items():
            if name != "time":
                vectors[name] = (waves["time"], values)

    def lookup(name):
        if name not in vectors:
            raise measure.MeasureError(f"{name} not in the waveforms")
        return vectors[name]
    return lookup


def figures(runs, vdd):
    """The model's replica inputs from one parts run, or from the fast and slow parts runs
    together, in s, V, A and F."""
    lookup = vectors(runs)

    def wave(node):
        return lookup(f"v({node})")

    half = vdd / 2
    settled = PRECHARGE_END_NS * 1e-9

    # Each hold source delivers its cells' current, so its own current is negative. The turn-on
    # table runs from start to the deck's end, in time from the wordline's 50 % point: an on-cell's
    # current is the code-7 meter's over eight, and an off-cell's is what each code-0 meter carries
    # beyond its one on-cell, over seven. Both include the wordline's coupling into rbl.
    t_start = measure.crossing(*wave("start"), half, "rise", after=settled)
    t_wordline = measure.crossing(*wave(f"xpw{FULL}.wlr1"), half, "rise", after=t_start)
    grid = np.arange(t_start, lookup(f"i(vholdpw{FULL})")[0][-1], TURN_ON_STEP_S)

    def per_cell(label):
        """On-cell and off-cell currents on the columns held at one level, on the grid."""
        on = -np.interp(grid, *lookup(f"i(vholdpw{label})")) / CELLS
        columns = _held_columns(label)[1:]
        code0 = np.mean([-np.interp(grid, *lookup(f"i(vhold{name})")) for name in columns], axis=0)
        return on, (code0 - on) / (CELLS - 1)

    on, off = per_cell(FULL)
    if on[-1] <= 0:
        raise measure.MeasureError("the on-cells draw no current from the held sub-bitline")
    # at half the supply each off-cell's inner node ends at the sub-bitline's level
    _, off_half = per_cell(HALF)
    inner = float(np.trapezoid(off_half, grid)) / (vdd / 2)
    if inner <= 0:
        raise measure.MeasureError("an off-cell's inner node takes no charge at half the supply")

    # each meter carries its cell's read current from rbl into the cell
    levels, means, sigmas = [], [], []
    for index, drop in enumerate(CELL_DROPS_V):
        at = (RAMP_NS + (index + 1) * CELL_STEP_NS - 0.2) * 1e-9
        currents = [measure.value_at(*lookup(f"i(vcell{copy})"), at) for copy in range(CELL_COPIES)]
        if min(currents) <= 0:
            raise measure.MeasureError("a replica cell draws no read current")
        levels.append(drop)
        means.append(sum(currents) / len(currents))
        sigmas.append(measure.sigma(currents))

    # The trip drop is where the stage output switches on the slowest ramp, the handover's transfer
    # curve, since the tripping gate's output is a dynamic node with no DC level. Each handover
    # delay then runs from rbl's crossing of that level to the output.
    slowest = RAMP_SLOPES.index(min(RAMP_SLOPES))
    trips, handovers = {}, {}
    for stage in (1, 2):
        t_switch = measure.crossing(*wave(OUTPUT_NODES[stage].format(index=slowest)), half, "rise",
                                    after=settled)
        trip = vdd - measure.value_at(*wave(f"xph{slowest}.rbl{stage}"), t_switch)
        if not LOWEST_TRIP_V < trip < MAX_TRIP_V:
            raise measure.MeasureError(f"stage {stage} trips at a drop of {trip:.3f} V")
        trips[stage] = trip
        rows = []
        for index in range(len(RAMP_SLOPES)):
            time, rbl = wave(f"xph{index}.rbl{stage}")
            t_cross = measure.crossing(time, rbl, vdd - trip, "fall", after=settled)
            # slope at the trip level, over 50 mV either side
            t_above = measure.crossing(time, rbl, vdd - trip + 0.05, "fall", after=settled)
            t_below = measure.crossing(time, rbl, vdd - trip - 0.05, "fall", after=t_above)
            slope = 0.1 / (t_below - t_above)
            t_out = measure.crossing(*wave(OUTPUT_NODES[stage].format(index=index)), half, "rise",
                                     after=settled)
            rows.append((slope, t_out - t_cross))
        handovers[stage] = sorted(rows)

    trip_levels = []
    for index in range(TRIP_COPIES):
        t_switch = measure.crossing(*wave(f"tripout{index}"), half, "rise", after=settled)
        trip_levels.append(vdd - measure.value_at(*wave("triprbl"), t_switch))

    # start path delay of each copy, from the shared start
    start_delays = []
    for index in range(START_COPIES):
        time, start = wave("start")
        t_in = measure.crossing(time, start, half, "rise", after=settled)
        start_delays.append(measure.crossing(*wave(f"startout{index}"), half, "rise", after=t_in) - t_in)

    def probe_fall(time, rbl, trip):
        """Times at which a probed sub-bitline passes PROBE_START_V and the trip drop."""
        begin = measure.crossing(time, rbl, vdd - PROBE_START_V, "fall", after=settled)
        return begin, measure.crossing(time, rbl, vdd - trip, "fall", after=begin)

    capacitance = {}
    for stage in (1, 2):
        begin, end = probe_fall(*wave(f"xpc{stage}.rbl{stage}"), trips[stage])
        capacitance[stage] = PROBE_CURRENT_A * (end - begin) / (trips[stage] - PROBE_START_V)

    return {
        "wordline": t_wordline - t_start,
        "vdd": vdd,
        "turn_on": {"time": (grid - t_wordline).tolist(), "on": on.tolist(), "off": off.tolist()},
        "c_inner": inner,
        "cell_drops": levels,
        "cell_currents": means,
        "cell_sigmas": sigmas,
        "trip": trips,
        "trip_sigma": measure.sigma(trip_levels),
        "start_sigma": measure.sigma(start_delays),
        "handover": handovers,
        "c_rbl": capacitance,
    }
