"""The model's trim search at one process: block decks at 1.62 V, -40 C and 125 C feed the split
equation of model.sense, and the tester's two passes and final code follow."""
import pathlib

from arntrack import measure, replica_bench, stimulus
from arntrack.trim_bench import data_column, simulate
from model import sense

PASS_VDD = 1.62
PASS_TEMPS = {"cold": -40, "hot": 125}
CELL_COPIES = 8

# A code passes when the weakest tested bit's split reaches this input. We take the
# specification's bitline split limit until the required input comes from the offset bench.
REQUIRED_INPUT_V = 0.100

# Read access stays within 6 ns while T_SAE is no more than 6 ns less the read path outside it.
# Clock to start and SAE to dout took 1.73 ns at ss_cold and 1.71 ns at ss_hot in the read bench.
ACCESS_LIMIT_S = 6.0e-9
OUTSIDE_TSAE_S = 1.73e-9
TSAE_LIMIT_S = ACCESS_LIMIT_S - OUTSIDE_TSAE_S

# bitline capacitance probe: a bench current from the idle column's bitline
PROBE_CURRENT_A = 20e-6
PROBE_FROM_NS = 1.0
PROBE_TO_NS = 2.0
SHARE_CODE = replica_bench.SHARE_CODE

# The slow codes take longest to simulate, so the pass decks stop at code 3 and the fit
# a + b/n carries T_SAE to codes 0 to 2.
SEARCH_CODES = range(3, 8)
PASS_STOP_NS = replica_bench.START_NS + replica_bench.read_ns(min(SEARCH_CODES))


def pass_deck(header, netlist, temp):
    """The replica bench's columns at the search codes and the pass conditions, with a data column
    on the share code's replica, bitcell copies for the read current and an idle column for C_BL."""
    base = replica_bench.deck(header, netlist, PASS_VDD, SEARCH_CODES, PASS_STOP_NS)
    include = f".include {header}"
    if include not in base:
        raise ValueError("replica deck does not include the header")
    base = base.replace(include, f"{include}\n.temp {temp}\n.param vdd={PASS_VDD}", 1)
    head, tail = base.split("\n.save ", 1)
    saved, rest = tail.split("\n", 1)

    code = SHARE_CODE
    lines = ["", "* data column on the share code's replica, and an idle one for C_BL"]
    lines += stimulus.static_lines("lo", 0)
    lines += stimulus.static_lines("hi", 1)
    lines += data_column()
    lines.append(f"xdata start{code} pre_b{code} reset sae{code} lo hi vdd 0 trim_data_column")
    lines.append(".ic v(xdata.xsel.q)=0 v(xdata.xsel.qb)={vdd} v(xdata.bl)={vdd} v(xdata.blb)={vdd}")
    lines.append("xidle lo hi reset lo lo hi vdd 0 trim_data_column")
    lines.append(".ic v(xidle.bl)={vdd} v(xidle.blb)={vdd}")
    lines.append(f"iprobe xidle.bl 0 pwl(0 0 {PROBE_FROM_NS - 0.5}n 0 {PROBE_FROM_NS - 0.4}n "
                 f"{PROBE_CURRENT_A} {PROBE_TO_NS + 0.5}n {PROBE_CURRENT_A} {PROBE_TO_NS + 0.6}n 0)")

    lines += ["", "* read current: bitcell copies holding 0 on bl, wordline at the supply"]
    for index in range(CELL_COPIES):
        lines.append(f"vcell{index} vdd cbl{index} 0")
        lines.append(f"xcell{index} cbl{index} vdd vdd vdd 0 bitcell")
        lines.append(f".ic v(xcell{index}.q)=0 v(xcell{index}.qb)={{vdd}}")

    probes = ["v(xdata.wl)", "v(xdata.bl)", "v(xdata.blb)", "v(xdata.xsa.in)", "v(xdata.xsa.inb)",
              "v(xidle.bl)"] + [f"i(vcell{index})" for index in range(CELL_COPIES)]
    return "\n".join([head] + lines + [".save " + saved + " " + " ".join(probes), rest])


def block_figures(waves, vdd):
    """The model's inputs from one pass deck: T_SAE by code, wordline delay, read current and
    its sigma, C_BL and the share of the split that reaches the sense amplifier."""
    time = waves["time"]
    rows = {code: replica_bench.code_timing(waves, code, vdd, restore=False) for code in SEARCH_CODES}

    def wave(name):
        return measure.vector(waves, name)

    start = rows[SHARE_CODE]["t_start"]
    t_sae = start + rows[SHARE_CODE]["tsae"]
    t_wordline = measure.crossing(time, wave("v(xdata.wl)"), vdd / 2, "rise", after=start)
    bitline = measure.split(time, wave("v(xdata.blb)"), wave("v(xdata.bl)"), t_sae)
    inputs = measure.split(time, wave("v(xdata.xsa.inb)"), wave("v(xdata.xsa.in)"), t_sae)
    if bitline <= 0:
        raise measure.MeasureError("the data column did not split")

    # the cells' current settles within the first nanosecond from the .ic state
    at = PROBE_TO_NS * 1e-9
    # each meter carries its cell's read current from the supply into the bitline
    currents = [measure.value_at(time, wave(f"i(vcell{index})"), at) for index in range(CELL_COPIES)]
    if min(currents) <= 0:
        raise measure.MeasureError("a cell draws no read current")
    fall = (measure.value_at(time, wave("v(xidle.bl)"), PROBE_FROM_NS * 1e-9)
            - measure.value_at(time, wave("v(xidle.bl)"), PROBE_TO_NS * 1e-9))
    if fall <= 0:
        raise measure.MeasureError("the probed bitline did not fall")
    c_bl = PROBE_CURRENT_A * (PROBE_TO_NS - PROBE_FROM_NS) * 1e-9 / fall

    a, b = measure.fit_inverse([sense.on_cells(code) for code in SEARCH_CODES],
                               [rows[code]["tsae"] for code in SEARCH_CODES])
    return {
        "tsae": {code: rows[code]["tsae"] for code in SEARCH_CODES},
        "fit": (a, b),
        "wordline": t_wordline - start,
        "i_cell": sum(currents) / len(currents),
        "i_cell_sigma": measure.sigma(currents),
        "c_bl": c_bl,
        "share": inputs / bitline,
    }


def model_split(code, blocks):
    a, b = blocks["fit"]
    tsae = a + b / sense.on_cells(code)
    return sense.weakest_split(tsae, blocks["wordline"], blocks["i_cell"],
                               blocks["i_cell_sigma"], blocks["c_bl"], blocks["share"])


def slowest_fast_enough(blocks):
    """Slowest code whose fitted T_SAE still fits the access limit; 8 where none does."""
    a, b = blocks["fit"]
    fast = [code for code in sense.CODES if a + b / sense.on_cells(code) <= TSAE_LIMIT_S]
    return min(fast) if fast else len(sense.CODES)


def search(header, netlist, folder):
    """Both passes at the corner's process. Returns the final code, its flag and the figures
    of each pass."""
    results = {}
    for name, temp in PASS_TEMPS.items():
        text = pass_deck(header, netlist, temp)
        waves = simulate(pathlib.Path(folder), text, PASS_STOP_NS, f"search_{name}")
        blocks = block_figures(waves, PASS_VDD)
        found = sense.first_passing_code(lambda code: model_split(code, blocks) >= REQUIRED_INPUT_V)
        results[name] = {"blocks": blocks, "found": found, "boundary": slowest_fast_enough(blocks)}
    boundary = max(result["boundary"] for result in results.values())
    final, flag = sense.final_code(results["cold"]["found"], results["hot"]["found"], boundary)
    return final, flag, results
