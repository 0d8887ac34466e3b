"""Mean and spread of T_SAE from the replica column's parts, stage by stage."""
import math

import numpy as np
from scipy.integrate import solve_ivp

STAGES = 2
CELLS = 8
SLOWEST_FRACTION = 0.5
LONGEST_FALL_S = 100e-9


def _check_table(drops, currents):
    drops = np.asarray(drops, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if drops.ndim != 1 or drops.shape != currents.shape or drops.size < 2:
        raise ValueError("the cell current needs two levels or more")
    if np.any(np.diff(drops) <= 0) or drops[0] != 0:
        raise ValueError("current levels must start at no drop and rise")
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise ValueError("cell currents must be positive")
    return drops, currents


def _check_turn_on(turn_on):
    time = np.asarray(turn_on["time"], dtype=float)
    on = np.asarray(turn_on["on"], dtype=float)
    off = np.asarray(turn_on["off"], dtype=float)
    if time.ndim != 1 or time.size < 2 or on.shape != time.shape or off.shape != time.shape:
        raise ValueError("the turn-on table needs a current of each kind at two times or more")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(on)) or not np.all(np.isfinite(off)):
        raise ValueError("the turn-on table's times must rise and its currents be finite")
    if on[-1] <= 0:
        raise ValueError("the on-cells draw no current at the end of the turn-on table")
    return time, on, off


def stage_fall(on_cells, parts, stage, current_scale=1.0, off_scale=1.0):
    """Fall of a stage's sub-bitline from its wordline's 50 % point to the trip drop, and its slope
    there. The drop dV and the charge Q that each off-cell has drawn into its inner node follow

        C_RBL d(dV)/dt = n i_on(t) I_cell(dV) / I_cell(0) + (8 - n) dQ/dt
        dQ/dt = i_off(t)                 while Q / C_q < VDD - dV
        Q = C_q (VDD - dV)               once the sub-bitline has fallen to the inner node

    with i_on(t) an on-cell's current and i_off(t) an off-cell's charge current, both on a
    sub-bitline held at the supply, from their wordline's rise, and C_q the off-cell inner node's
    capacitance. Precharge leaves each inner node at 0 V, so an off-cell first draws charge from
    the sub-bitline; once the sub-bitline falls below it, the node follows and gives charge back,
    and the stage sees C_RBL + (8 - n) C_q. The on-cells' current is scaled by the cell current's
    fall with dV (the cell deck's levels) and by current_scale, and the off-cells' draw by
    off_scale. After the turn-on table ends,
    i_on stays at its last value and i_off is 0. Returns (time from the wordline's 50 % point,
    slope in V/s)."""
    c_rbl = parts["c_rbl"][stage]
    trip = parts["trip"][stage]
    vdd = parts["vdd"]
    c_inner = parts["c_inner"]
    drops, currents = _check_table(parts["cell_drops"], parts["cell_currents"])
    if not 0 < trip <= drops[-1]:
        raise ValueError(f"the trip drop {trip:.3f} V is outside the measured cell current")
    time, on, off = _check_turn_on(parts["turn_on"])
    if not 1 <= on_cells <= CELLS or c_rbl <= 0 or c_inner <= 0 or trip >= vdd:
        raise ValueError("n must be 1 to 8, C_RBL and C_q positive and the trip drop below the supply")
    off_cells = CELLS - on_cells

    def rates(t, state):
        drop, charge = state
        shape = np.interp(drop, drops, currents) / currents[0]
        draw = on_cells * current_scale * np.interp(t, time, on) * shape
        if charge < c_inner * (vdd - drop):
            inner = off_scale * np.interp(t, time, off, right=0.0)
            return [(draw + off_cells * inner) / c_rbl, inner]
        fall = draw / (c_rbl + off_cells * c_inner)
        return [fall, -c_inner * fall]

    def tripped(t, state):
        return state[0] - trip
    tripped.terminal = True
    tripped.direction = 1

    # through the table in steps no longer than two of its points, then freely
    state, start = [0.0, 0.0], float(time[0])
    for end, step in ((float(time[-1]), 2 * float(np.min(np.diff(time)))), (float(time[-1]) + LONGEST_FALL_S, np.inf)):
        span = solve_ivp(rates, (start, end), state, events=tripped, max_step=step, rtol=1e-8, atol=[1e-9, 1e-22])
        if not span.success:
            raise ValueError(f"the fall did not integrate: {span.message}")
        if span.t_events[0].size:
            t_trip = float(span.t_events[0][0])
            return t_trip, rates(t_trip, span.y_events[0][0])[0]
        state, start = span.y[:, -1], end
    raise ValueError(f"stage {stage} does not trip within {LONGEST_FALL_S * 1e9:.0f} ns")


def handover_delay(slope_v_per_s, table):
    """Delay from the sub-bitline's trip crossing to the stage output, at the slope of that fall,
    interpolated in log slope over the ramp bench's (slope, delay) rows. The trip level is where
    the slowest ramp switches the output, so down to half that ramp's slope the handover is taken
    as switching at the trip level with the slowest ramp's delay."""
    slopes = np.array([row[0] for row in table], dtype=float)
    delays = np.array([row[1] for row in table], dtype=float)
    if slopes.size < 2 or np.any(np.diff(slopes) <= 0) or np.any(slopes <= 0):
        raise ValueError("the handover table needs two rising positive slopes or more")
    if not SLOWEST_FRACTION * slopes[0] <= slope_v_per_s <= slopes[-1]:
        raise ValueError(f"a slope of {slope_v_per_s:.3g} V/s is outside the ramp bench's range")
    return float(np.interp(math.log(slope_v_per_s), np.log(slopes), delays))


def stage_slope(on_cells, parts, stage, current_scale=1.0):
    """Slope of a stage's sub-bitline at its trip drop, in V/s."""
    return stage_fall(on_cells, parts, stage, current_scale)[1]


def stage_time(on_cells, parts, stage, current_scale=1.0, off_scale=1.0):
    """Fall from the stage's wordline 50 % point to the trip drop, and the handover at the slope
    there, with the on-cells' current and the off-cells' draw scaled."""
    fall, slope = stage_fall(on_cells, parts, stage, current_scale, off_scale)
    return fall, handover_delay(slope, parts["handover"][stage])


def tsae_parts(on_cells, parts):
    """T_SAE and its parts: start path to wlr1, then per stage the fall from its wordline's 50 %
    point to the trip drop, and the handover to the next wordline or SAE."""
    result = {"wordline": parts["wordline"]}
    total = parts["wordline"]
    for stage in range(1, STAGES + 1):
        fall, handover = stage_time(on_cells, parts, stage)
        result[f"fall{stage}"] = fall
        result[f"handover{stage}"] = handover
        total += fall + handover
    result["tsae"] = total
    return result


def tsae_mean(on_cells, parts):
    return tsae_parts(on_cells, parts)["tsae"]


def tsae_sigma_over_mean(on_cells, parts, step=0.01):
    """Relative spread of T_SAE. Each stage's sum of n independent cells has a relative sigma of
    sigma_I / (I sqrt(n)), which moves both the fall and the handover's slope, and the stage's trip
    level spreads by sigma_trip, which moves its crossing by sigma_trip / S_n. An off-cell's draw
    into its inner node flows through its pass gate, as an on-cell's current does, so the 8 - n
    off-cells' draw takes a relative sigma of sigma_I / (I sqrt(8 - n)). The start path to wlr1
    adds its own delay spread once. The terms add in quadrature, so the cells' part falls as
    1/sqrt(n m)."""
    relative = parts["cell_sigmas"][0] / parts["cell_currents"][0]
    off_cells = CELLS - on_cells
    variance = parts["start_sigma"] ** 2
    for stage in range(1, STAGES + 1):
        high = sum(stage_time(on_cells, parts, stage, 1.0 + step))
        low = sum(stage_time(on_cells, parts, stage, 1.0 - step))
        on_sensitivity = (high - low) / (2 * step)
        variance += (on_sensitivity * relative / math.sqrt(on_cells)) ** 2
        if off_cells:
            high = sum(stage_time(on_cells, parts, stage, off_scale=1.0 + step))
            low = sum(stage_time(on_cells, parts, stage, off_scale=1.0 - step))
            off_sensitivity = (high - low) / (2 * step)
            variance += (off_sensitivity * relative / math.sqrt(off_cells)) ** 2
        variance += (parts["trip_sigma"] / stage_slope(on_cells, parts, stage)) ** 2
    return math.sqrt(variance) / tsae_mean(on_cells, parts)
