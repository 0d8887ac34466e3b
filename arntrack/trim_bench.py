"""Trim bench: the model's trim search at the corner's process, the model's T_SAE against replica
columns at the eight codes, then K mismatch copies of the replica column, each with a data column,
at the code found."""
import argparse
import csv
import json
import math
import os
import pathlib
import sys

import numpy as np

from arntrack import measure, replica_bench, replica_parts, search_bench, stimulus
from arntrack.column_decks import (BENCH_CELLS, KLU, PRECHARGE_END_NS, RESET_END_NS, ROWS, SENSE_AMPS_PER_SAE, START_NS,
                                   WORD_BITS, clear_of_grid, data_column, simulate)
from model import sense, tsae

CODE = 6
COPIES = 8
SPLIT_SIGMAS = 5

STEP_NS = 0.01
MAX_STEP_NS = 0.02

# Model against transistors: one replica column at each code, each in a deck of its own that stops a
# margin past the model's T_SAE. Decks of one structure draw the same mismatch, so every code
# reads the same column, as a die's replica does. The model's spread is printed at the end codes.
CODES = range(8)
SPREAD_CODES = (0, 7)
STOP_MARGIN = 1.4


def initial_conditions(copy, vdd):
    """Selected cell reads 0 on bl; the rest of the column holds the opposite value, so its
    leakage works against the split."""
    column = f"xd{copy}"
    nodes = [f"v({column}.xsel.q)=0", f"v({column}.xsel.qb)={vdd}"]
    for node in ("bl", "blb", "dl", "dlb"):
        nodes.append(f"v({column}.{node})={vdd}")
    for node in ("rbl1", "rbl2"):
        nodes.append(f"v(xr{copy}.{node})={vdd}")
    for index in range(1, ROWS):
        nodes += [f"v({column}.xoff{index}.q)={vdd}", f"v({column}.xoff{index}.qb)=0"]
    for index in range(1, WORD_BITS):
        nodes += [f"v({column}.xrow{index}.q)=0", f"v({column}.xrow{index}.qb)={vdd}"]
    return ".ic " + " ".join(nodes)


def probes(copy):
    replica = f"xr{copy}"
    return {
        "start": f"start{copy}",
        "sae": f"sae{copy}",
        "wl1": f"{replica}.wlr1",
        "wl2": f"{replica}.wlr2",
        "trip2": f"{replica}.x2",
        "bl": f"xd{copy}.bl",
        "blb": f"xd{copy}.blb",
    }


def stop_ns(code):
    """End of the transient: T_SAE at code 6 is 4 ns at ss_hot, and the bitline part grows as 1/n.
    Every copy's activity after SAE costs run time, so the window is no longer than that."""
    return clear_of_grid(START_NS + 1.0 + 30.0 / (code + 1))


def deck(header, netlist, vdd, code=CODE, copies=COPIES):
    start = stimulus.Waveform()
    start.set(START_NS, 1)
    pre_b = stimulus.Waveform()
    pre_b.set(PRECHARGE_END_NS, 1)
    reset = stimulus.Waveform(start=1)
    reset.set(RESET_END_NS, 0)

    lines = [
        f"arntrack trim: {copies} replica columns at code {code}, each with a data column",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCH_CELLS}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* static levels and shared pins",
    ]
    lines += stimulus.static_lines("lo", 0)
    lines += stimulus.static_lines("hi", 1)
    for bit in range(3):
        lines += stimulus.static_lines(f"trim{bit}", (code >> bit) & 1)
    lines += stimulus.driver_lines("reset", reset)
    lines += [f"v_start start_n 0 pwl({start.pwl()})", f"v_pre_b pre_b_n 0 pwl({pre_b.pwl()})"]
    lines += [""] + data_column()

    for copy in range(copies):
        lines += [
            "",
            f"* copy {copy}: own start and precharge drivers, so every copy sees the same edge",
            f"xdst{copy} start_n start{copy} vdd 0 bench_driver",
            f"xdpr{copy} pre_b_n pre_b{copy} vdd 0 bench_driver",
            f"xr{copy} start{copy} trim0 trim1 trim2 reset sae{copy} pre_b{copy} vdd vdd 0 replica_column",
            f"xd{copy} start{copy} pre_b{copy} reset sae{copy} lo hi vdd 0 trim_data_column",
        ]
        lines += [f"xsl{copy}_{index} vdd vdd sae{copy} sl{copy}_{index} slb{copy}_{index} vdd 0 sense_amp"
                  for index in range(1, SENSE_AMPS_PER_SAE)]
        lines.append(f"xcontrol{copy} sae{copy} vdd 0 bench_load")
        lines.append(initial_conditions(copy, vdd))

    saved = [node for copy in range(copies) for node in probes(copy).values()]
    lines += ["", ".save " + " ".join(f"v({node})" for node in saved)]
    # With mismatch on, the operating point of eight copies can sit in gmin stepping for
    # longer than the run's limit, so the transient starts from the .ic state instead.
    lines += [KLU, f".tran {STEP_NS}n {stop_ns(code):.3f}n 0 {MAX_STEP_NS}n uic", ".end"]
    return "\n".join(lines) + "\n"


def copy_timing(waves, copy, vdd):
    """T_SAE, bitline part and split of one copy, in seconds and volts."""
    time = waves["time"]
    names = probes(copy)

    def wave(key):
        return measure.node_wave(waves, names[key])

    half = vdd / 2
    # nodes settle from the uic state during reset and precharge, so look only after them
    t_start = measure.crossing(time, wave("start"), half, "rise", after=PRECHARGE_END_NS * 1e-9)
    t_sae = measure.crossing(time, wave("sae"), half, "rise", after=t_start)
    t_wl1 = measure.crossing(time, wave("wl1"), half, "rise", after=t_start)
    t_wl2 = measure.crossing(time, wave("wl2"), half, "rise", after=t_wl1)
    t_trip2 = measure.crossing(time, wave("trip2"), half, "rise", after=t_wl2)
    if not t_trip2 < t_sae:
        raise measure.MeasureError(f"copy {copy}: stage events out of order")
    tsae = t_sae - t_start
    # stage 1's handover is inside the bitline part
    bitline = t_trip2 - t_wl1
    split = measure.split(time, wave("blb"), wave("bl"), t_sae)
    return {"copy": copy, "tsae": tsae, "bitline": bitline, "gates": tsae - bitline, "split": split}


def figures(rows):
    tsae = [row["tsae"] for row in rows]
    return {
        "split_mv": 1e3 * measure.mean_minus_k_sigma([row["split"] for row in rows], SPLIT_SIGMAS),
        "tsae_sigma_pct": measure.sigma_over_mean_pct(tsae),
        "code_bitline_share_pct": measure.share_pct([row["bitline"] for row in rows], tsae),
        "tsae_ns": 1e9 * sum(tsae) / len(tsae),
    }


def replica_runs(header, netlist, folder, vdd, name, columns, slowest_s):
    """T_SAE of each replica column, keyed by code."""
    stop = clear_of_grid(START_NS + STOP_MARGIN * slowest_s * 1e9 + 1.0)
    waves = simulate(folder, replica_bench.deck(header, netlist, vdd, columns=columns, stop=stop), stop, name)
    measured = {}
    for label, code in columns.items():
        row = replica_bench.code_timing(waves, label, vdd, restore=False)
        measured.setdefault(code, []).append(row["tsae"])
    return measured


def agreement(header, netlist, folder, vdd, parts=None):
    """The model's T_SAE from the replica's parts at this corner against the transistors at the
    eight codes. A search pass run at this corner's supply and temperature gives its parts, and
    no parts deck is run."""
    if parts is None:
        parts = replica_parts.figures(replica_parts.run(folder, header, netlist, vdd, "parts"), vdd)
    model = {code: tsae.tsae_mean(sense.on_cells(code), parts) for code in CODES}
    measured = {}
    for index, codes in enumerate(replica_bench.code_groups(CODES)):
        measured.update(replica_runs(header, netlist, folder, vdd, f"codes_{index}",
                                     {f"c{code}": code for code in codes}, max(model[code] for code in codes)))

    result = {}
    for code in CODES:
        result[f"model_tsae_code{code}_ns"] = 1e9 * model[code]
        result[f"tsae_code{code}_ns"] = 1e9 * sum(measured[code]) / len(measured[code])
    errors = [sense.tsae_error_pct(model[code], 1e-9 * result[f"tsae_code{code}_ns"]) for code in CODES]
    result["tsae_error_pct"] = max(errors)
    for code in SPREAD_CODES:
        result[f"model_sigma_code{code}_pct"] = 100 * tsae.tsae_sigma_over_mean(sense.on_cells(code), parts)
    result["model_trip_mv"] = 1e3 * parts["trip"][1]
    result["model_trip_sigma_mv"] = 1e3 * parts["trip_sigma"]
    result["model_start_sigma_ps"] = 1e12 * parts["start_sigma"]
    result["model_rbl_ff"] = 1e15 * parts["c_rbl"][1]
    result["model_inner_ff"] = 1e15 * parts["c_inner"]
    turn_on = parts["turn_on"]
    result["model_off_charge_fc"] = 1e15 * float(np.trapezoid(turn_on["off"], turn_on["time"]))
    result["model_cell_ua"] = 1e6 * parts["cell_currents"][0]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, choices=range(8),
                        help="measure at this code and skip the search")
    parser.add_argument("--copies", type=int, default=COPIES)
    args = parser.parse_args(argv)
    if args.copies < 2:
        parser.error("a spread needs two copies or more")

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    code = args.code
    corner_parts = None
    if code is None:
        code, flag, passes = search_bench.search(header, netlist, folder)
        # the model dice (make dice) start from these block figures
        (folder / "search.json").write_text(json.dumps({name: result["blocks"] for name, result in passes.items()}))
        for name, result in passes.items():
            if (math.isclose(vdd, search_bench.PASS_VDD)
                    and math.isclose(float(os.environ["SIGNOFF_TEMP"]), search_bench.PASS_TEMPS[name])):
                corner_parts = result["blocks"]["parts"]
            found, valid = result["found"]
            blocks = result["blocks"]
            print(f"{name}_code = {found if valid else -1}")
            print(f"{name}_boundary_code = {result['boundary']}")
            print(f"{name}_cell_ua = {1e6 * blocks['i_cell']:.4g}")
            print(f"{name}_cell_sigma_ua = {1e6 * blocks['i_cell_sigma']:.4g}")
            print(f"{name}_bitline_ff = {1e15 * blocks['c_bl']:.4g}")
            print(f"{name}_input_share_pct = {100 * blocks['share']:.4g}")
            print(f"{name}_offset_mean_mv = {1e3 * blocks['offset_mean']:.4g}")
            print(f"{name}_offset_sigma_mv = {1e3 * blocks['offset_sigma']:.4g}")
            print(f"{name}_required_input_mv = {1e3 * blocks['required_input']:.4g}")
            print(f"{name}_front_ns = {1e9 * blocks['front']:.4g}")
            print(f"{name}_back_ns = {1e9 * blocks['back']:.4g}")
            print(f"{name}_tsae_limit_ns = {1e9 * search_bench.tsae_limit(blocks):.4g}")
        print(f"flag = {int(flag)}")

    for name, value in agreement(header, netlist, folder, vdd, corner_parts).items():
        print(f"{name} = {value:.4g}")

    if args.code is None and flag:
        # a flagged die has no code to ship, so no split is printed
        print("code = -1")
        return
    print(f"code = {code}")

    text = deck(header, netlist, vdd, code, args.copies)
    waves = simulate(folder, text, stop_ns(code), "trim")
    rows = [copy_timing(waves, copy, vdd) for copy in range(args.copies)]

    with open(folder / "copies.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    for name, value in figures(rows).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
