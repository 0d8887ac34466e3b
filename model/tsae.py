"""Mean and spread of T_SAE from the replica column's parts, stage by stage."""
import math

import numpy as np
from scipy.integrate import quad

STAGES = 2
CELLS = 8
SLOWEST_FRACTION = 0.5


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


def cell_current(drop_v, drops, currents):
    """Read current of one replica cell with its sub-bitline drop_v below the supply."""
    drops, currents = _check_table(drops, currents)
    if not 0 <= drop_v <= drops[-1]:
        raise ValueError(f"a drop of {drop_v:.3f} V is outside the measured levels")
    return float(np.interp(drop_v, drops, currents))


def fall_time(on_cells, c_rbl_f, trip_v, drops, currents):
    """Time for n cells to pull a sub-bitline of C_RBL from the supply down by the trip drop:
    the integral of C_RBL dV / (n I_cell(V))."""
    if on_cells < 1 or c_rbl_f <= 0 or trip_v <= 0:
        raise ValueError("n, C_RBL and the trip drop must be positive")
    drops, currents = _check_table(drops, currents)
    if trip_v > drops[-1]:
        raise ValueError(f"the trip drop {trip_v:.3f} V is beyond the measured cell current")
    value, _ = quad(lambda drop: c_rbl_f / (on_cells * np.interp(drop, drops, currents)), 0.0, trip_v)
    return value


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


def sub_bitline_capacitance(on_cells, parts, stage):
    """C_RBL with the wordline up: the idle sub-bitline's own, plus what each off-cell gives back
    from its floating inner node as rbl falls."""
    return parts["c_rbl"][stage] + (CELLS - on_cells) * parts["c_off_cell"]


def stage_slope(on_cells, parts, stage, current_scale=1.0):
    """Slope of a stage's sub-bitline at its trip drop, S_n = n I_cell(dV_trip) / C_RBL, in V/s."""
    current = current_scale * cell_current(parts["trip"][stage], parts["cell_drops"], parts["cell_currents"])
    return on_cells * current / sub_bitline_capacitance(on_cells, parts, stage)


def stage_time(on_cells, parts, stage, current_scale=1.0):
    """Fall to the trip drop and handover of one stage, with every cell current scaled. The fall
    starts when the cells reach half their current, a lag after their wordline's 50 % point."""
    c_rbl = sub_bitline_capacitance(on_cells, parts, stage)
    currents = [current * current_scale for current in parts["cell_currents"]]
    fall = parts["cell_lag"] + fall_time(on_cells, c_rbl, parts["trip"][stage], parts["cell_drops"], currents)
    slope = stage_slope(on_cells, parts, stage, current_scale)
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
    level spreads by sigma_trip, which moves its crossing by sigma_trip / S_n. The stages add in
    quadrature, so the cells' part falls as 1/sqrt(n m)."""
    mean = parts["cell_currents"][0]
    relative = parts["cell_sigmas"][0] / mean / math.sqrt(on_cells)
    variance = 0.0
    for stage in range(1, STAGES + 1):
        high = sum(stage_time(on_cells, parts, stage, 1.0 + step))
        low = sum(stage_time(on_cells, parts, stage, 1.0 - step))
        sensitivity = (high - low) / (2 * step)
        variance += (sensitivity * relative) ** 2 + (parts["trip_sigma"] / stage_slope(on_cells, parts, stage)) ** 2
    return math.sqrt(variance) / tsae_mean(on_cells, parts)
