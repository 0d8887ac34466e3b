import numpy as np
import pytest

from arntrack import replica_parts as parts
from arntrack.measure import MeasureError

VDD = 1.8
TRIP = 0.6
DELAYS = [0.0, 0.5e-9, 0.4e-9, 0.3e-9, 0.2e-9]
TIME = np.arange(0, 40e-9, 1e-12)


def step(at, width=0.1e-9, low=0.0, high=VDD):
    """Linear edge from low to high, starting at `at`."""
    return low + (high - low) * np.clip((TIME - at) / width, 0, 1)


def fall(start, slope):
    """rbl falling from the supply at slope V/s from start."""
    return VDD - slope * np.clip(TIME - start, 0, None)


def held_currents(data, lag, c_inner=5e-15):
    """Meters of the wordline deck: on-cells of 20 uA that switch on the lag after the wordline's
    50 % point, and off-cells whose inner nodes draw 5 uA decaying over 0.5 ns (2.5 fC each) on a
    sub-bitline held at the supply, and C_q x VDD/2 at half the supply. The code-0 columns'
    on-cells are off the mean by +-0.1 uA, +-0.2 uA in pairs, which cancel over the columns."""
    wordline_half = 3.75e-9
    after = np.clip(TIME - wordline_half, 0, None)
    on = 20e-6 * np.clip((TIME - (wordline_half + lag - 0.1e-9)) / 0.2e-9, 0, 1)
    for label, (level, columns) in parts.HOLD_LEVELS.items():
        charge = 2.5e-15 if level == 1.0 else c_inner * level * VDD
        off = np.where(TIME >= wordline_half, charge / 0.5e-9 * np.exp(-after / 0.5e-9), 0.0)
        data[f"i(vholdpw{label})"] = -parts.CELLS * on
        for index in range(columns):
            offset = 0.1e-6 * (index // 2 + 1) * (-1) ** index
            data[f"i(vholdpo{label}{index})"] = -(on * (1 + offset / 20e-6) + (parts.CELLS - 1) * off)


def waves(c_rbl=100e-15, lag=0.25e-9, trip_offsets=None, delays=DELAYS, c_inner=5e-15):
    """A parts run with known answers: wordline 0.4 ns, the cells' turn-on, the trip drop, each
    handover's delay, C_RBL and the off-cells' inner node."""
    data = {"time": TIME}
    data["v(start)"] = step(3.3e-9)
    data[f"v(xpw{parts.FULL}.wlr1)"] = step(3.7e-9)
    held_currents(data, lag, c_inner)

    # cell meters: copy k draws 20 uA + k x 0.1 uA, less 1 uA for each step of rbl
    steps = np.floor(np.clip(TIME - parts.RAMP_NS * 1e-9, 0, None) / (parts.CELL_STEP_NS * 1e-9))
    for copy in range(parts.CELL_COPIES):
        data[f"i(vcell{copy})"] = 20e-6 + copy * 0.1e-6 - 1e-6 * steps

    ramp_start = parts.RAMP_NS * 1e-9
    for index, slope_ns in enumerate(parts.RAMP_SLOPES):
        slope = slope_ns * 1e9
        t_cross = ramp_start + TRIP / slope
        for stage in (1, 2):
            data[f"v(xph{index}.rbl{stage})"] = fall(ramp_start, slope)
        switch = t_cross + delays[index] - 0.05e-9
        data[f"v(xph{index}.wlr2)"] = step(switch)
        data[f"v(sae_ph{index})"] = step(switch)

    slowest = min(parts.RAMP_SLOPES) * 1e9
    data["v(triprbl)"] = fall(ramp_start, slowest)
    offsets = trip_offsets if trip_offsets is not None else [0.0] * parts.TRIP_COPIES
    for index, offset in enumerate(offsets):
        data[f"v(tripout{index})"] = step(ramp_start + (TRIP + offset) / slowest - 0.05e-9)

    # start path copies 0.3 ns behind start, copy k another (k mod 2) x 10 ps
    for index in range(parts.START_COPIES):
        data[f"v(startout{index})"] = step(3.3e-9 + 0.3e-9 + 0.01e-9 * (index % 2))

    for stage in (1, 2):
        data[f"v(xpc{stage}.rbl{stage})"] = fall(ramp_start, parts.PROBE_CURRENT_A / c_rbl)
    return data


def test_known_parts_come_back():
    offsets = [0.01 * (index % 2) for index in range(parts.TRIP_COPIES)]
    figures = parts.figures(waves(trip_offsets=offsets), VDD)
    assert figures["wordline"] == pytest.approx(0.4e-9, abs=2e-12)
    # the table runs in time from the wordline's 50 % point
    turn_on = figures["turn_on"]
    time = np.array(turn_on["time"])
    assert time[0] == pytest.approx(3.3e-9 + 0.05e-9 - 3.75e-9, abs=1e-11)
    assert np.interp(0.25e-9, time, turn_on["on"]) == pytest.approx(10e-6, rel=0.01)
    assert turn_on["on"][-1] == pytest.approx(20e-6, rel=1e-6)
    assert float(np.trapezoid(turn_on["off"], time)) == pytest.approx(2.5e-15, rel=0.01)
    assert figures["c_inner"] == pytest.approx(5e-15, rel=0.01)
    assert figures["vdd"] == VDD
    assert figures["trip"][1] == pytest.approx(TRIP, abs=1e-3)
    assert figures["trip"][2] == pytest.approx(TRIP, abs=1e-3)
    assert figures["trip_sigma"] == pytest.approx(np.std(offsets, ddof=1), rel=0.05)
    delays = [0.01e-9 * (index % 2) for index in range(parts.START_COPIES)]
    assert figures["start_sigma"] == pytest.approx(np.std(delays, ddof=1), rel=0.01)
    assert figures["c_rbl"][1] == pytest.approx(100e-15, rel=0.01)
    for stage in (1, 2):
        rows = figures["handover"][stage]
        assert [row[0] for row in rows] == pytest.approx([s * 1e9 for s in parts.RAMP_SLOPES], rel=0.01)
        assert [row[1] for row in rows] == pytest.approx(DELAYS, abs=5e-12)
    # copy k draws 20 + 0.1 k uA less 1 uA a step, so the mean falls by 1 uA a level
    assert figures["cell_currents"][0] == pytest.approx(20.35e-6, rel=1e-6)
    assert figures["cell_currents"][1] == pytest.approx(19.35e-6, rel=1e-6)
    assert figures["cell_sigmas"][0] == pytest.approx(np.std([0.1e-6 * k for k in range(8)], ddof=1))


def test_twice_the_capacitance_falls_half_as_fast():
    figures = parts.figures(waves(c_rbl=200e-15, c_inner=10e-15), VDD)
    assert figures["c_rbl"][2] == pytest.approx(200e-15, rel=0.01)
    assert figures["c_inner"] == pytest.approx(10e-15, rel=0.01)


def test_trip_outside_the_ramp_range_raises():
    late = waves()
    slowest = parts.RAMP_SLOPES.index(min(parts.RAMP_SLOPES))
    late[f"v(xph{slowest}.wlr2)"] = step(parts.RAMP_NS * 1e-9 + 1.3 / (min(parts.RAMP_SLOPES) * 1e9))
    with pytest.raises(MeasureError):
        parts.figures(late, VDD)


def test_missing_or_dead_vectors_raise():
    broken = waves()
    del broken[f"v(xpw{parts.FULL}.wlr1)"]
    with pytest.raises(MeasureError):
        parts.figures(broken, VDD)
    dead = waves()
    dead[f"i(vholdpw{parts.FULL})"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        parts.figures(dead, VDD)
    # inner nodes that take no charge at half the supply
    empty = waves()
    for name in parts._held_columns(parts.HALF):
        empty[f"i(vhold{name})"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        parts.figures(empty, VDD)


def test_trip_copy_keeps_the_replica_devices(tmp_path):
    lines = parts.trip_copy_lines()
    assert lines[0] == ".subckt trip_copy rbl out pre pre_b vdd vss"
    assert len(lines) == len(parts.TRIP_DEVICES) + 2
    assert "XT1P x1 rbl t1s vdd sky130_fd_pr__pfet_01v8 w=6.0" in " ".join(lines)
    short = tmp_path / "replica.spice"
    short.write_text("XT1P x1 rbl1 t1s vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15\n")
    with pytest.raises(ValueError):
        parts.trip_copy_lines(short)


def test_start_copy_keeps_the_start_path(tmp_path):
    lines = parts.start_copy_lines()
    assert lines[0] == ".subckt start_copy start out reset vdd vss"
    text = " ".join(lines)
    assert "XWDPD out wd_wlb vdd vdd sky130_fd_pr__pfet_01v8 w=7.8" in text
    assert "XWDN2 wd_n1 vdd wd_n2 vss" in text
    assert "cut1b" not in text
    assert text.count("replica_cell") == parts.CELLS
    short = tmp_path / "replica.spice"
    short.write_text("XCSN1 cs_pcb start cs_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n")
    with pytest.raises(ValueError):
        parts.start_copy_lines(short)


def test_uncut_column_holds_the_cut_off_gates_high(tmp_path):
    lines = parts.uncut_column_lines(parts.ROOT / "cells" / "replica_column.spice")
    assert lines[0].startswith(".subckt replica_column_uncut start trim0 trim1 trim2 reset sae pre_b")
    assert lines[-1] == ".ends replica_column_uncut"
    text = "\n".join(lines)
    assert "XWDN2 wd_n1 vddp wd_n2 vss" in text
    assert "XWDP2 wd_wlb vddp vddp vddp" in text
    # the inverter still drives its own output
    assert "XK1N cut1b x1 vss vss" in text
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt replica_column start vddp vss\n"
                         "X4 vddp cut1b wd_wlb vddp sky130_fd_pr__pfet_01v8 ad=0.87 w=3 l=0.15\n"
                         "Cw12 cut1b net_1 3.3e-18\n.ends\n")
    assert parts.uncut_column_lines(extracted)[1:3] == [
        "X4 vddp vddp wd_wlb vddp sky130_fd_pr__pfet_01v8 ad=0.87 w=3 l=0.15", "Cw12 cut1b net_1 3.3e-18"]
    without = tmp_path / "replica.spice"
    without.write_text(".subckt replica_column start\nXA a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(ValueError):
        parts.uncut_column_lines(without)
