"""The model's trim search at one process: block decks at 1.62 V, -40 C and 125 C feed T_SAE
(model.tsae) and the split (model.sense), and the tester's two passes and final code follow."""
import pathlib

from arntrack import measure, replica_bench, replica_parts, stimulus
from arntrack.column_decks import ROOT, SENSE_AMPS_PER_SAE, data_column, simulate
from model import sense, tsae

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
PROBE_FROM_NS = 4.5
PROBE_TO_NS = 5.5
SHARE_CODE = replica_bench.SHARE_CODE


def pass_deck(header, netlist, temp):
    """The replica's parts at the pass conditions, and for the split a data column on a replica at
    the share code, bitcell copies for the read current and an idle column for C_BL."""
    lines = []
    code = SHARE_CODE
    lines += ["", "* data column on a replica at the share code, and an idle one for C_BL"]
    lines += stimulus.static_lines("hi", 1)
    lines += [f"xshare start {' '.join('hi' if (code >> bit) & 1 else 'lo' for bit in range(3))} reset"
              " sae_share pre_b vdd vdd 0 replica_column",
              ".ic v(xshare.rbl1)={vdd} v(xshare.rbl2)={vdd}"]
    lines += [f"xsharesa{index} vdd vdd sae_share sq{index} sqb{index} vdd 0 sense_amp"
              for index in range(1, SENSE_AMPS_PER_SAE)]
    lines.append("xsharecontrol sae_share vdd 0 bench_load")
    lines += data_column()
    lines.append("xdata start pre_b reset sae_share lo hi vdd 0 trim_data_column")
    lines.append(".ic v(xdata.xsel.q)=0 v(xdata.xsel.qb)={vdd} v(xdata.bl)={vdd} v(xdata.blb)={vdd}")
    lines.append("xidle lo hi reset lo lo hi vdd 0 trim_data_column")
    lines.append(".ic v(xidle.bl)={vdd} v(xidle.blb)={vdd}")
    lines.append(f"iprobe xidle.bl 0 pwl(0 0 {PROBE_FROM_NS - 0.5}n 0 {PROBE_FROM_NS - 0.4}n "
                 f"{PROBE_CURRENT_A} {PROBE_TO_NS + 0.5}n {PROBE_CURRENT_A} {PROBE_TO_NS + 0.6}n 0)")

    lines += ["", "* read current: bitcell copies holding 0 on bl, wordline at the supply"]
    for index in range(CELL_COPIES):
        lines.append(f"vbit{index} vdd cbl{index} 0")
        lines.append(f"xbit{index} cbl{index} vdd vdd vdd 0 bitcell")
        lines.append(f".ic v(xbit{index}.q)=0 v(xbit{index}.qb)={{vdd}}")

    nodes = ["sae_share", "xdata.wl", "xdata.bl", "xdata.blb", "xdata.xsa.in", "xdata.xsa.inb", "xidle.bl"]
    probes = [f"v({node})" for node in nodes] + [f"i(vbit{index})" for index in range(CELL_COPIES)]
    return replica_parts.deck(header, netlist, ROOT / "macro" / "bench.spice", PASS_VDD,
                              title=f"arntrack trim search: replica parts and a data column at {temp} C",
                              settings=[f".temp {temp}", f".param vdd={PASS_VDD}"], extra=lines, probes=probes)


def block_figures(waves, vdd):
    """The model's inputs from one pass deck: the replica's parts, and for the split the data
    wordline's delay, the bitcell's read current and its sigma, C_BL and the share of the split
    that reaches the sense amplifier."""
    time = waves["time"]

    def wave(name):
        return measure.vector(waves, name)

    half = vdd / 2
    start = measure.crossing(time, wave("v(start)"), half, "rise", after=replica_parts.PRECHARGE_END_NS * 1e-9)
    t_sae = measure.crossing(time, wave("v(sae_share)"), half, "rise", after=start)
    t_wordline = measure.crossing(time, wave("v(xdata.wl)"), half, "rise", after=start)
    bitline = measure.split(time, wave("v(xdata.blb)"), wave("v(xdata.bl)"), t_sae)
    inputs = measure.split(time, wave("v(xdata.xsa.inb)"), wave("v(xdata.xsa.in)"), t_sae)
    if bitline <= 0:
        raise measure.MeasureError("the data column did not split")

    # the cells' current settles within the first nanosecond from the .ic state
    at = PROBE_FROM_NS * 1e-9
    # each meter carries its cell's read current from the supply into the bitline
    currents = [measure.value_at(time, wave(f"i(vbit{index})"), at) for index in range(CELL_COPIES)]
    if min(currents) <= 0:
        raise measure.MeasureError("a cell draws no read current")
    fall = (measure.value_at(time, wave("v(xidle.bl)"), PROBE_FROM_NS * 1e-9)
            - measure.value_at(time, wave("v(xidle.bl)"), PROBE_TO_NS * 1e-9))
    if fall <= 0:
        raise measure.MeasureError("the probed bitline did not fall")
    c_bl = PROBE_CURRENT_A * (PROBE_TO_NS - PROBE_FROM_NS) * 1e-9 / fall

    return {
        "parts": replica_parts.figures(waves, vdd),
        "wordline": t_wordline - start,
        "i_cell": sum(currents) / len(currents),
        "i_cell_sigma": measure.sigma(currents),
        "c_bl": c_bl,
        "share": inputs / bitline,
    }


def model_split(code, blocks):
    t_sae = tsae.tsae_mean(sense.on_cells(code), blocks["parts"])
    return sense.weakest_split(t_sae, blocks["wordline"], blocks["i_cell"],
                               blocks["i_cell_sigma"], blocks["c_bl"], blocks["share"])


def slowest_fast_enough(blocks):
    """Slowest code whose model T_SAE still fits the access limit; 8 where none does."""
    fast = [code for code in sense.CODES
            if tsae.tsae_mean(sense.on_cells(code), blocks["parts"]) <= TSAE_LIMIT_S]
    return min(fast) if fast else len(sense.CODES)


def search(header, netlist, folder):
    """Both passes at the corner's process. Returns the final code, its flag and the figures
    of each pass."""
    results = {}
    for name, temp in PASS_TEMPS.items():
        text = pass_deck(header, netlist, temp)
        waves = simulate(pathlib.Path(folder), text, replica_parts.stop_ns(), f"search_{name}")
        blocks = block_figures(waves, PASS_VDD)
        found = sense.first_passing_code(lambda code: model_split(code, blocks) >= REQUIRED_INPUT_V)
        results[name] = {"blocks": blocks, "found": found, "boundary": slowest_fast_enough(blocks)}
    boundary = max(result["boundary"] for result in results.values())
    final, flag = sense.final_code(results["cold"]["found"], results["hot"]["found"], boundary)
    return final, flag, results
