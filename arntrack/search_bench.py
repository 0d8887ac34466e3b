"""The model's trim search at one process: block decks at 1.62 V, -40 C and 125 C feed T_SAE
(model.tsae), the split and the sense amplifier's required input (model.sense), and the read path
outside T_SAE, and the tester's two passes and final code follow."""
import pathlib

from arntrack import measure, offset_copies, replica_bench, replica_parts, stimulus
from arntrack.column_decks import BENCH_CELLS, SENSE_AMPS_PER_SAE, data_column, macro_wires, simulate
from model import sense, tsae

PASS_VDD = 1.62
PASS_TEMPS = {"cold": -40, "hot": 125}
CELL_COPIES = 8

ACCESS_LIMIT_S = 6.0e-9

# bitline capacitance probe: a bench current from the idle column's bitline
PROBE_CURRENT_A = 20e-6
PROBE_FROM_NS = 4.5
PROBE_TO_NS = 5.5
SHARE_CODE = replica_bench.SHARE_CODE

# The read path outside T_SAE: a clock edge into the control, whose start and wl_en drive the
# share column's replica and its data column as in the macro, and the data column's dout latch.
CLOCK_NS = 2.5
READ_STOP_NS = 12.0
COLUMN_SELECTS = 4


def read_path_lines():
    clock = stimulus.Waveform()
    clock.set(CLOCK_NS, 1)
    wires = macro_wires()
    lines = ["", "* read path: control from the clock pin, wl_en to four column selects"]
    lines += stimulus.driver_lines("clk", clock)
    lines += ["xcontrol clk hi lo lo lo lo lo lo lo lo lo lo lo reset sae_share pdc0 pdc1 pdc2 pdc3",
              "+ ca0 ca1 ra0 ra1 ra2 ra3 dq0 dq1 dq2 dq3 wl_en start_read pre_b_read pre_b0 pre_b1 pre_b2 pre_b3",
              "+ wr_en sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 capture vdd 0 control",
              "xcolumn ca0 ca1 pdc0 pdc1 pdc2 pdc3 vdd 0 predecoder"]
    lines += [f"xselect{index} lo wl_en pc_idle{index} vdd 0 column_select" for index in range(1, COLUMN_SELECTS)]
    lines += [f"cw_start start_read 0 {wires['start']}f", f"cw_wl_en wl_en 0 {wires['wl_en']}f",
              f"cw_pre_b pre_b_read 0 {wires['pre_b']}f", f"cw_wr_en wr_en 0 {wires['wr_en']}f",
              f"cw_capture capture 0 {wires['capture']}f", f"cw_sae sae_share 0 {wires['sae']}f"]
    for index in range(COLUMN_SELECTS):
        lines += [f"cw_pre_b{index} pre_b{index} 0 {wires['pre_b_position']}f",
                  f"cw_sel{index} sel{index} 0 {wires['sel']}f", f"cw_selb{index} selb{index} 0 {wires['selb']}f"]
    return lines


def read_lines():
    """A data column read on a replica at the share code, both started by the control from a clock
    edge, and the data column's dout latch."""
    code = SHARE_CODE
    lines = ["", "* data column on a replica at the share code"]
    lines += [f"xshare start_read {' '.join('hi' if (code >> bit) & 1 else 'lo' for bit in range(3))} reset"
              " sae_share pre_b vdd vdd 0 replica_column",
              ".ic v(xshare.rbl1)={vdd} v(xshare.rbl2)={vdd}"]
    lines += [f"xsharesa{index} vdd vdd sae_share sq{index} sqb{index} vdd 0 sense_amp"
              for index in range(1, SENSE_AMPS_PER_SAE)]
    lines += data_column(dout=True)
    lines.append("xdata wl_en pre_b reset sae_share lo hi vdd 0 dout trim_data_column_dout")
    lines.append(".ic v(xdata.xsel.q)=0 v(xdata.xsel.qb)={vdd} v(xdata.bl)={vdd} v(xdata.blb)={vdd}")
    return lines + read_path_lines()


def bitline_lines():
    """An idle data column for C_BL, and bitcell copies for the read current."""
    lines = ["", "* idle data column for C_BL"]
    lines += data_column()
    lines.append("xidle lo hi reset lo lo hi vdd 0 trim_data_column")
    lines.append(".ic v(xidle.bl)={vdd} v(xidle.blb)={vdd}")
    lines.append(f"iprobe xidle.bl 0 pwl(0 0 {PROBE_FROM_NS - 0.5}n 0 {PROBE_FROM_NS - 0.4}n "
                 f"{PROBE_CURRENT_A} {PROBE_TO_NS + 0.5}n {PROBE_CURRENT_A} {PROBE_TO_NS + 0.6}n 0)")

    lines += ["", "* read current: bitcell copies holding 0 on bl, wordline at the supply"]
    for index in range(CELL_COPIES):
        lines.append(f"vbit{index} vdd cbl{index} 0")
        lines.append(f"xbit{index} cbl{index} vdd vdd vdd 0 bitcell")
        lines.append(f".ic v(xbit{index}.q)=0 v(xbit{index}.qb)={{vdd}}")
    return lines


def search_decks():
    """The search's own decks, to run beside the replica's parts: {part: (lines, probes, stop_ns)}."""
    read = ["clk", "start_read", "sae_share", "dout", "xdata.wl", "xdata.bl", "xdata.blb", "xdata.xsa.in",
            "xdata.xsa.inb"]
    bitline = [f"i(vbit{index})" for index in range(CELL_COPIES)] + ["v(xidle.bl)"]
    return {"read": (read_lines(), [f"v({node})" for node in read], READ_STOP_NS),
            "bitline": (bitline_lines(), bitline, PROBE_TO_NS + 1.0)}


def run_pass(header, netlist, folder, name, temp):
    """The replica's parts and the search's decks, and the offset copies, at one pass temperature."""
    folder = pathlib.Path(folder)
    settings = [f".temp {temp}", f".param vdd={PASS_VDD}"]
    runs = replica_parts.run(folder, header, netlist, PASS_VDD, f"search_{name}",
                             title=f"arntrack trim search at {temp} C", settings=settings, extra=search_decks())
    text = offset_copies.deck(header, netlist, BENCH_CELLS, temp, PASS_VDD)
    offsets = offset_copies.offsets(simulate(folder, text, offset_copies.stop_ns(), f"search_{name}_offset"))
    return runs, offsets


def block_figures(runs, offsets, vdd):
    """The model's inputs from one pass: the replica's parts, and for the split the data
    wordline's delay, the bitcell's read current and its sigma, C_BL, the share of the split
    that reaches the sense amplifier and the split that the worst amplifier of a word needs,
    and the read path outside T_SAE."""
    lookup = replica_parts.vectors(runs)

    half = vdd / 2
    clock = measure.crossing(*lookup("v(clk)"), half, "rise", after=replica_parts.RESET_END_NS * 1e-9)
    start = measure.crossing(*lookup("v(start_read)"), half, "rise", after=clock)
    t_sae = measure.crossing(*lookup("v(sae_share)"), half, "rise", after=start)
    t_dout = measure.crossing(*lookup("v(dout)"), half, "rise", after=t_sae)
    t_wordline = measure.crossing(*lookup("v(xdata.wl)"), half, "rise", after=clock)
    time, blb = lookup("v(xdata.blb)")
    bitline = measure.split(time, blb, lookup("v(xdata.bl)")[1], t_sae)
    time, inb = lookup("v(xdata.xsa.inb)")
    inputs = measure.split(time, inb, lookup("v(xdata.xsa.in)")[1], t_sae)
    if bitline <= 0:
        raise measure.MeasureError("the data column did not split")

    # the cells' current settles within the first nanosecond from the .ic state
    at = PROBE_FROM_NS * 1e-9
    # each meter carries its cell's read current from the supply into the bitline
    currents = [measure.value_at(*lookup(f"i(vbit{index})"), at) for index in range(CELL_COPIES)]
    if min(currents) <= 0:
        raise measure.MeasureError("a cell draws no read current")
    time, idle = lookup("v(xidle.bl)")
    fall = measure.value_at(time, idle, PROBE_FROM_NS * 1e-9) - measure.value_at(time, idle, PROBE_TO_NS * 1e-9)
    if fall <= 0:
        raise measure.MeasureError("the probed bitline did not fall")
    c_bl = PROBE_CURRENT_A * (PROBE_TO_NS - PROBE_FROM_NS) * 1e-9 / fall

    offsets = offset_copies.check(offsets)
    return {
        "parts": replica_parts.figures(runs, vdd),
        "wordline": t_wordline - start,
        "i_cell": sum(currents) / len(currents),
        "i_cell_sigma": measure.sigma(currents),
        "c_bl": c_bl,
        "share": inputs / bitline,
        "front": start - clock,
        "back": t_dout - t_sae,
        "offset_mean": float(offsets.mean()),
        "offset_sigma": measure.sigma(offsets),
        "required_input": sense.required_input(offsets),
    }


def model_split(code, blocks):
    t_sae = tsae.tsae_mean(sense.on_cells(code), blocks["parts"])
    return sense.weakest_split(t_sae, blocks["wordline"], blocks["i_cell"],
                               blocks["i_cell_sigma"], blocks["c_bl"], blocks["share"])


def tsae_limit(blocks):
    """The longest T_SAE that keeps read access within its limit, after the path outside it."""
    return ACCESS_LIMIT_S - blocks["front"] - blocks["back"]


def slowest_fast_enough(blocks):
    """Slowest code whose model T_SAE still fits the access limit; 8 where none does."""
    fast = [code for code in sense.CODES
            if tsae.tsae_mean(sense.on_cells(code), blocks["parts"]) <= tsae_limit(blocks)]
    return min(fast) if fast else len(sense.CODES)


def passes(code, blocks):
    return model_split(code, blocks) >= blocks["required_input"]


def search(header, netlist, folder):
    """Both passes at the corner's process. Returns the final code, its flag and the figures
    of each pass."""
    results = {}
    for name, temp in PASS_TEMPS.items():
        runs, offsets = run_pass(header, netlist, folder, name, temp)
        blocks = block_figures(runs, offsets, PASS_VDD)
        found = sense.first_passing_code(lambda code: passes(code, blocks))
        results[name] = {"blocks": blocks, "found": found, "boundary": slowest_fast_enough(blocks)}
    boundary = max(result["boundary"] for result in results.values())
    final, flag = sense.final_code(results["cold"]["found"], results["hot"]["found"], boundary)
    return final, flag, results
