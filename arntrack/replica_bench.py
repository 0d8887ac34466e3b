"""Replica bench: eight replica columns at codes 0 to 7, no mismatch, one read and precharge each.

The bench-defined bitline part of T_SAE runs from stage 1's wordline (wlr1) at 50% to the output
of stage 2's tripping gate (x2) at 50%. Stage 1's handover (tripping gate, NAND and the buffer
that raises wlr2) is inside it, as it was in the first build's definition."""
import os
import pathlib
import sys

from arntrack import measure, stimulus
from arntrack.column_decks import (BENCH_CELLS, KLU, PRECHARGE_END_NS, RESET_END_NS, SENSE_AMPS_PER_SAE, START_NS,
                                   clear_of_grid, simulate)

CODES = range(8)
ENERGY_CODE = 6
SHARE_CODE = 6
# each sub-bitline's level at its stage's trip and its floor in the read
LEVEL_CODES = (6, 7)

# bench timing, ns
CYCLE_NS = 20.0
PRECHARGE_LAG_NS = 0.2
RESTORE_NS = 6.0
STEP_NS = 0.01
# 20 ps gives the same T_SAE and share as 10 ps to 0.01 ns and 0.01 %; 50 ps moved the share by 0.5 %
MAX_STEP_NS = 0.02


def read_ns(code):
    """How long start stays high: long enough for SAE at code 0 at ss_hot, shorter at higher codes."""
    return 2.0 + 24.0 / (code + 1)


# Each code runs in a deck of its own: a deck's time steps follow every event in it, and the
# codes' events fall at different times, so eight decks of one column cost about half as much as
# one deck of eight, and each stops when its own read is done.


def stop_ns(codes=CODES):
    """Past the slowest code's restore, and past a whole cycle from the start's 50 % point for
    the energy code's meter."""
    slowest = min(codes)
    return clear_of_grid(max(START_NS + CYCLE_NS + 1.0, START_NS + read_ns(slowest) + PRECHARGE_LAG_NS + RESTORE_NS))


def code_groups(codes=CODES):
    """The codes of each deck."""
    return [[code] for code in codes]


def probes(label):
    replica = f"xr{label}"
    return {
        "start": f"start{label}",
        "pre_b": f"pre_b{label}",
        "sae": f"sae{label}",
        "wl1": f"{replica}.wlr1",
        "wl2": f"{replica}.wlr2",
        "trip1": f"{replica}.x1",
        "trip2": f"{replica}.x2",
        "rbl1": f"{replica}.rbl1",
        "rbl2": f"{replica}.rbl2",
    }


def supply(label):
    """The replica at the energy code has its own vddp source."""
    return "vddr" if label == ENERGY_CODE else "vdd"


def deck(header, netlist, vdd, codes=CODES, stop=None, columns=None):
    """Replica columns at the given codes, or at columns = {label: code} for several copies."""
    columns = {code: code for code in codes} if columns is None else columns
    reset = stimulus.Waveform(start=1)
    reset.set(RESET_END_NS, 0)

    lines = [
        f"arntrack replica: replica columns at {', '.join(f'code {code}' for code in columns.values())}",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCH_CELLS}",
        "",
        "vdd vdd 0 {vdd}",
        "* own supply of the replica at the energy code",
        "vvddr vddr 0 {vdd}",
        "",
    ]
    lines += stimulus.driver_lines("reset", reset)

    for label, code in columns.items():
        start = stimulus.Waveform()
        start.set(START_NS, 1)
        start.set(START_NS + read_ns(code), 0)
        pre_b = stimulus.Waveform()
        pre_b.set(PRECHARGE_END_NS, 1)
        pre_b.set(START_NS + read_ns(code) + PRECHARGE_LAG_NS, 0)
        lines += ["", f"* {label}: code {code}"]
        for bit in range(3):
            lines += stimulus.static_lines(f"trim{bit}_{label}", (code >> bit) & 1)
        lines += [
            f"v_start{label} start{label}_n 0 pwl({start.pwl()})",
            f"v_pre_b{label} pre_b{label}_n 0 pwl({pre_b.pwl()})",
            f"xdst{label} start{label}_n start{label} vdd 0 bench_driver",
            f"xdpr{label} pre_b{label}_n pre_b{label} vdd 0 bench_driver",
            f"xr{label} start{label} trim0_{label} trim1_{label} trim2_{label} reset sae{label} pre_b{label}"
            f" {supply(label)} vdd 0 replica_column",
        ]

        # sae load: the four sense amplifiers and the control's input
        lines += [f"xsa{label}_{index} vdd vdd sae{label} sq{label}_{index} sqb{label}_{index} vdd 0 sense_amp"
                  for index in range(SENSE_AMPS_PER_SAE)]
        lines.append(f"xcontrol{label} sae{label} vdd 0 bench_load")
        lines.append(f".ic v(xr{label}.rbl1)={vdd} v(xr{label}.rbl2)={vdd}")

    saved = [f"v({node})" for label in columns for node in probes(label).values()]
    meter = "i(vvddr) " if ENERGY_CODE in columns else ""
    lines += ["", ".save " + meter + " ".join(saved)]
    lines += [KLU, f".tran {STEP_NS}n {stop or stop_ns():.3f}n 0 {MAX_STEP_NS}n uic", ".end"]
    return "\n".join(lines) + "\n"


def code_timing(waves, label, vdd, restore=True):
    """T_SAE, bitline part, lowest sub-bitline and SAE fall after precharge of one column, in s and V."""
    time = waves["time"]
    names = probes(label)

    def wave(key):
        return measure.node_wave(waves, names[key])

    half = vdd / 2
    settled = PRECHARGE_END_NS * 1e-9
    t_start = measure.crossing(time, wave("start"), half, "rise", after=settled)
    t_wl1 = measure.crossing(time, wave("wl1"), half, "rise", after=t_start)
    t_wl2 = measure.crossing(time, wave("wl2"), half, "rise", after=t_wl1)
    t_trip2 = measure.crossing(time, wave("trip2"), half, "rise", after=t_wl2)
    t_sae = measure.crossing(time, wave("sae"), half, "rise", after=t_start)
    if not t_wl1 < t_wl2 < t_trip2 < t_sae:
        raise measure.MeasureError(f"column {label}: stage events out of order")
    sae_off = None
    if restore:
        t_pre = measure.crossing(time, wave("pre_b"), half, "fall", after=t_sae)
        sae_off = measure.crossing(time, wave("sae"), half, "fall", after=t_pre) - t_pre

    after = time >= settled
    t_trip1 = measure.crossing(time, wave("trip1"), half, "rise", after=t_wl1)
    levels = {}
    for stage, trip in ((1, t_trip1), (2, t_trip2)):
        levels[f"rbl{stage}_trip"] = measure.value_at(time, wave(f"rbl{stage}"), trip)
        levels[f"rbl{stage}_floor"] = float(wave(f"rbl{stage}")[after].min())
    lowest = min(levels["rbl1_floor"], levels["rbl2_floor"])
    return {"tsae": t_sae - t_start, "bitline": t_trip2 - t_wl1, "rbl_min": lowest,
            "sae_off": sae_off, "t_start": t_start, **levels}


def figures(rows, energy_pj):
    """Figures from the per-code rows (keyed by code) and the energy of one cycle."""
    codes = sorted(rows)
    tsae = [rows[code]["tsae"] for code in codes]
    a, b = measure.fit_inverse([code + 1 for code in codes], tsae)
    share = rows[SHARE_CODE]
    result = {f"tsae_code{code}_ns": 1e9 * rows[code]["tsae"] for code in codes}
    result.update({
        "fit_a_ns": 1e9 * a,
        "fit_b_ns": 1e9 * b,
        "tracking_share_pct": 100.0 * b / ((SHARE_CODE + 1) * share["tsae"]),
        "bitline_share_pct": measure.share_pct([share["bitline"]], [share["tsae"]]),
        "rbl_min_v": min(row["rbl_min"] for row in rows.values()),
        "sae_off_ns": 1e9 * max(row["sae_off"] for row in rows.values()),
        "replica_energy_pj": energy_pj,
    })
    for code in LEVEL_CODES:
        for stage in (1, 2):
            for kind in ("trip", "floor"):
                result[f"rbl{stage}_{kind}_code{code}_v"] = rows[code][f"rbl{stage}_{kind}"]
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = {}
    for index, codes in enumerate(code_groups()):
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, codes=codes,
                    stop=stop_ns(codes))
        waves = simulate(folder, text, stop_ns(codes), f"replica_{index}")
        rows.update({code: code_timing(waves, code, vdd) for code in codes})
        if ENERGY_CODE in codes:
            # the source's current is negative while it delivers charge
            start = rows[ENERGY_CODE]["t_start"]
            delivered = -measure.charge(waves["time"], measure.vector(waves, "i(vvddr)"),
                                        start, start + CYCLE_NS * 1e-9)
            energy_pj = 1e12 * delivered * vdd

    for name, value in figures(rows, energy_pj).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"replica bench failed: {error}", file=sys.stderr)
        sys.exit(1)
