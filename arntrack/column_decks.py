"""Deck pieces, bench timing and the ngspice call shared by the replica, search and trim benches."""
import importlib.util
import math
import pathlib
import subprocess

from arntrack import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
# bench-side pin drivers and loads
BENCH_CELLS = ROOT / "macro" / "bench.spice"

# bench timing, ns: the runs start from uic, so reset and precharge settle every node first
RESET_END_NS = 2.0
PRECHARGE_END_NS = 3.0
START_NS = 3.3

# KLU solves the column decks' matrices in about two thirds of the time that SPARSE takes, with
# the same figures to ten digits; the offset bench's single amplifier runs faster on SPARSE
KLU = ".options klu"

ROWS = 16
WORD_BITS = 4
SENSE_AMPS_PER_SAE = 4
SENSE_OUT_FF = 2.0


def clear_of_grid(stop_ns):
    """A stop time halfway between two points of the decks' 10 ps print grid: a stop on the grid can
    leave the last step a few ulps short, and ngspice then ends the run with 'timestep too small'."""
    return math.floor(stop_ns * 100) / 100 + 0.005


def _generator(name):
    path = ROOT / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def array_loads():
    """Bitline and wordline loads as the array generator places them."""
    module = _generator("gen_array")
    return module.BITLINE_MIM_UM, module.BITLINE_WIRE_FF, module.WORDLINE_WIRE_FF


def macro_wires():
    """The top level's estimated wire loads, fF by net kind, as its generator places them."""
    return dict(_generator("gen_macro").WIRE_FF)


def data_column(dout=False):
    """One data column as subcircuit trim_data_column, or with dout as trim_data_column_dout,
    whose sense amplifier drives a dout latch as in the macro."""
    mim_um, bitline_wire_ff, wordline_wire_ff = array_loads()
    name = "trim_data_column_dout" if dout else "trim_data_column"
    lines = [
        "* one data column: column select and local wordline driver, bitline pair with the",
        "* array's load, precharge, mux position 0, write driver at rest, sense amplifier",
        f".subckt {name} start pre_b reset sae lo hi vdd vss" + (" dout" if dout else ""),
        "xcs vdd start pc vdd vss column_select",
        "xwd vdd vdd pc wl reset vdd vss wordline_driver",
        "xcpc pc vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
    ]

    # pc inputs of the other fifteen wordline drivers on the column-select line
    for index in range(1, ROWS):
        lines += [
            f"xln{index} vss pc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"
            " ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"xlp{index} vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
            " ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ]

    # the local wordline opens one word: this cell and three more on their own bitlines
    lines += [f"cwl wl vss {wordline_wire_ff}f", "xsel bl blb wl vdd vss bitcell"]
    lines += [f"xrow{index} vdd vdd wl vdd vss bitcell" for index in range(1, WORD_BITS)]

    # the rest of the column, wordlines low
    lines += [f"xoff{index} bl blb vss vdd vss bitcell" for index in range(1, ROWS)]

    lines += [
        f"xcbl bl vss sky130_fd_pr__cap_mim_m3_1 w={mim_um} l={mim_um}",
        f"xcblb blb vss sky130_fd_pr__cap_mim_m3_1 w={mim_um} l={mim_um}",
        f"cwbl bl vss {bitline_wire_ff}f",
        f"cwblb blb vss {bitline_wire_ff}f",
        "xpre bl blb pre_b vdd precharge",
        "xmux bl vdd vdd vdd blb vdd vdd vdd lo lo lo lo lo hi hi hi dl dlb wdl wdlb vdd vss column_mux",
        "xwr lo lo wdl wdlb vdd vss write_driver",
        "xsa dl dlb sae q qb vdd vss sense_amp",
    ]
    if dout:
        # The selected cell reads 0, which leaves dout at its reset level, so the latch takes the
        # amplifier's outputs the other way round and dout rises on the read.
        lines += ["xdl qb q reset dout vdd vss dout_latch", f"cwq q vss {SENSE_OUT_FF}f",
                  f"cwqb qb vss {SENSE_OUT_FF}f", "xdo dout vdd vss bench_load"]
    else:
        lines += ["xq q vdd vss bench_load", "xqb qb vdd vss bench_load"]
    return lines + [f".ends {name}"]


def simulate(folder, text, stop, name):
    """Runs one deck in the run folder and returns its waves; any ngspice error, or a transient
    that stops short of `stop` ns, raises."""
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    raw_path.unlink(missing_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", str(raw_path), str(deck_path)],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    for marker in ("error", "aborted", "timestep too small", "singular matrix"):
        for line in log_text.lower().splitlines():
            if marker in line and "errors" not in line:
                raise RuntimeError(f"ngspice reported '{line.strip()}', see {log_path}")
    waves = measure.read_raw(raw_path)
    if waves["time"][-1] < 0.999 * stop * 1e-9:
        raise RuntimeError(f"transient stopped at {waves['time'][-1]:.3e} s")
    return waves
