"""Sense amplifier offset over mismatch copies in one deck, for the trim search's required input."""
import numpy as np

from arntrack import measure
from arntrack.column_decks import KLU, SENSE_OUT_FF, clear_of_grid, macro_wires

COPIES = 16

# Each copy finds its own threshold by successive approximation: after every read its split
# moves against the read's dout by a step that halves each read, 64 mV first, so six reads
# cover -126 to +126 mV and end within 2 mV of the threshold.
CYCLES = 6
FIRST_STEP_V = 0.064

# Reads as in the offset bench. Both bitlines sit at the supply through the precharge phase of a
# 20 ns cycle, then one of them falls by the split over 0.8 ns and the other stays put. The sense
# amplifier fires from 1.8 ns in each cycle.
CYCLE_NS = 20.0
SAE_NS = 1.8
SAE_WIDTH_NS = 1.0

# the split moves once dout holds the read, after SAE has fallen and before the next read
UPDATE_NS = 5.0
UPDATE_WIDTH_NS = 0.28
UPDATE_EDGE_NS = 0.02
ACCUMULATOR_F = 1e-12
DECISION_V = 0.05


def deck(header, netlist, bench, temp, vdd, copies=COPIES):
    window = UPDATE_WIDTH_NS + UPDATE_EDGE_NS
    data_line_ff = macro_wires()["data_line"]
    lines = [
        f"arntrack trim search: sense amplifier offset over {copies} copies at {temp} C",
        f".include {header}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
        f".include {bench}",
        "",
        "vdd vdd 0 {vdd}",
        f"vramp ramp 0 pulse(0 1 0.2n 0.8n 0.2n 2.6n {CYCLE_NS}n)",
        f"vsaein saein 0 pulse(0 {{vdd}} {SAE_NS}n 100p 100p {SAE_WIDTH_NS - 0.1}n {CYCLE_NS}n)",
        f"vupdate update 0 pulse(0 1 {UPDATE_NS}n {UPDATE_EDGE_NS}n {UPDATE_EDGE_NS}n {UPDATE_WIDTH_NS}n "
        f"{CYCLE_NS}n)",
    ]
    for copy in range(copies):
        step = (f"{ACCUMULATOR_F}*{FIRST_STEP_V}*pow(0.5, floor(time/{CYCLE_NS}n))/{window}n*v(update)"
                f"*tanh((v(dout{copy})-0.5*{{vdd}})/{DECISION_V})")
        lines += [
            "",
            f"* copy {copy}",
            f"bbl{copy} blsrc{copy} 0 v = {{vdd}} - v(ramp)*max(-v(split{copy}), 0)",
            f"bblb{copy} blbsrc{copy} 0 v = {{vdd}} - v(ramp)*max(v(split{copy}), 0)",
            f"xdrive{copy} bl{copy} 0 blsrc{copy} vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15"
            " ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xdriveb{copy} blb{copy} 0 blbsrc{copy} vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15"
            " ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"xcbl{copy} bl{copy} 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
            f"xcblb{copy} blb{copy} 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
            f"cwire{copy} bl{copy} 0 8f",
            f"cwireb{copy} blb{copy} 0 8f",
            f"xmux{copy} bl{copy} vdd vdd vdd blb{copy} vdd vdd vdd 0 0 0 0 0 vdd vdd vdd dl{copy} dlb{copy}"
            f" vdd vdd vdd 0 column_mux",
            f"cdl{copy} dl{copy} 0 {data_line_ff}f",
            f"cdlb{copy} dlb{copy} 0 {data_line_ff}f",
            f"xsaebuffer{copy} saein saeb{copy} vdd 0 bench_driver",
            f"xsaedrive{copy} saeb{copy} sae{copy} vdd 0 bench_sae_driver",
            f"csae{copy} sae{copy} 0 5f",
            f"xsa{copy} dl{copy} dlb{copy} sae{copy} q{copy} qb{copy} vdd 0 sense_amp",
            f"cq{copy} q{copy} 0 {SENSE_OUT_FF}f",
            f"cqb{copy} qb{copy} 0 {SENSE_OUT_FF}f",
            f"xlatch{copy} q{copy} qb{copy} 0 dout{copy} vdd 0 dout_latch",
            f".ic v(xlatch{copy}.m)=0 v(xlatch{copy}.mb)={vdd} v(split{copy})=0",
            # a read of 1 means the split lies above the threshold, so it steps down
            f"csplit{copy} split{copy} 0 {ACCUMULATOR_F}",
            f"bsplit{copy} 0 split{copy} i = -{step}",
        ]
    # The decision rests on a few millivolts: a tight reltol holds it with long steps through the
    # precharge phase, where a 20 ps cap on the step would spend most of the run.
    lines += ["", ".save " + " ".join(f"v(split{copy})" for copy in range(copies)),
              KLU, ".options reltol=1e-4", f".tran 20p {stop_ns():.3f}n 0 1n uic", ".end"]
    return "\n".join(lines) + "\n"


def stop_ns():
    return clear_of_grid(CYCLES * CYCLE_NS)


def offsets(waves, copies=COPIES):
    """Each copy's threshold split, in V, at the end of its last cycle."""
    time = waves["time"]
    end = (stop_ns() - 0.1) * 1e-9
    return [measure.value_at(time, measure.vector(waves, f"v(split{copy})"), end) for copy in range(copies)]


def check(values):
    """A copy whose threshold ran to the end of the search range did not converge."""
    limit = FIRST_STEP_V * 2 * (1 - 0.5 ** CYCLES) - FIRST_STEP_V * 0.5 ** (CYCLES - 1)
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the offset needs two finite copies or more")
    if np.any(np.abs(values) >= limit):
        raise measure.MeasureError("an amplifier's threshold lies at the end of the search range")
    return values
