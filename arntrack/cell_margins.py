"""Score the cell bench: write margin and read static noise margin over the mismatch copies.

Write margin of a copy is the bl level at which the cell, holding q = 1 with wl and blb at vdd,
flips as bl falls slowly (q falls through qb). Read margin of a copy is its static voltage noise
margin from the N-curves, with wl, bl and blb at vdd. One storage node is forced and the current
into it is sensed; the first zero crossing is the stable low point and the second the trip point,
and their difference is the noise voltage that the node can take before the cell flips. The q and
qb sides are taken in turn and the smaller is the copy's margin. Each figure is the mean minus
5 sigma (sample sigma) over the copies, in mV.
"""
import os
import pathlib
import re
import sys

from arntrack.measure import MeasureError, mean_minus_k_sigma, sigma

COPIES = 30
K_SIGMA = 5
KINDS = ("write_bl", "q_hold", "q_trip", "qb_hold", "qb_trip")

MEASURE = re.compile(r"^\s*(write_bl|q_hold|q_trip|qb_hold|qb_trip)_(\d+)\s*=\s*(\S+)")


def parse_measures(text):
    """Cell measures from an ngspice log, as {kind: {copy: volts}}."""
    found = {kind: {} for kind in KINDS}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        kind, copy, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"unreadable measure: {line.strip()}") from None
        if int(copy) in found[kind]:
            raise MeasureError(f"measure {kind}_{copy} printed twice")
        found[kind][int(copy)] = volts
    return found


def copy_margins(found, copies=COPIES):
    """Write margin and read margin of every copy, in volts."""
    for kind in KINDS:
        if sorted(found[kind]) != list(range(copies)):
            raise MeasureError(f"{kind} measures are not exactly copies 0 to {copies - 1}")
    writes, reads = [], []
    for copy in range(copies):
        sides = []
        for side in ("q", "qb"):
            hold, trip = found[f"{side}_hold"][copy], found[f"{side}_trip"][copy]
            if trip <= hold:
                raise MeasureError(f"copy {copy}: {side} trips at {trip} V, not above its low point {hold} V")
            sides.append(trip - hold)
        writes.append(found["write_bl"][copy])
        reads.append(min(sides))
    return writes, reads


def figures(writes, reads):
    return {
        "write_margin_mv": 1e3 * mean_minus_k_sigma(writes, K_SIGMA),
        "read_margin_mv": 1e3 * mean_minus_k_sigma(reads, K_SIGMA),
        "write_mean_mv": 1e3 * sum(writes) / len(writes),
        "write_sigma_mv": 1e3 * sigma(writes),
        "read_mean_mv": 1e3 * sum(reads) / len(reads),
        "read_sigma_mv": 1e3 * sigma(reads),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    found = parse_measures((folder / "run.log").read_text())
    for name, value in figures(*copy_margins(found)).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"cell margins failed: {error}", file=sys.stderr)
        sys.exit(1)
