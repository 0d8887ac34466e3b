"""Spread bench: the model's sigma over mean of T_SAE at codes 0 and 7 against 64 mismatch copies of
the replica column at each code, with the intervals that the copies allow."""
import argparse
import csv
import math
import os
import pathlib
import sys

from scipy import stats

from arntrack import measure, replica_bench, replica_parts
from arntrack.column_decks import START_NS, clear_of_grid, simulate
from arntrack.trim_bench import STOP_MARGIN
from model import sense, tsae

CODES = (0, 7)
COPIES = 64
# a replica column takes about 260 MB in a deck, so three runs at once stay near 6 GB
DECK_COLUMNS = 8
LEVEL = 0.90
SEEDS_PER_RUN = 1000


def sigma_interval(values, level=LEVEL):
    """Sigma over mean of the copies, with its interval from the chi-square law of a sample
    variance. The mean is taken as exact, since its own error is sigma / sqrt(n)."""
    if not 0 < level < 1:
        raise ValueError("the level must lie between 0 and 1")
    spread = measure.sigma_over_mean_pct(values) / 100
    freedom = len(values) - 1
    tail = (1 - level) / 2
    return (spread,
            spread * math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            spread * math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def ratio_interval(first, second, level=LEVEL):
    """Ratio of the first copies' sigma over mean to the second's, with its interval from the F law
    of the ratio of two sample variances."""
    if not 0 < level < 1:
        raise ValueError("the level must lie between 0 and 1")
    numerator = measure.sigma_over_mean_pct(first)
    denominator = measure.sigma_over_mean_pct(second)
    if numerator <= 0 or denominator <= 0:
        raise measure.MeasureError("copies without spread give no ratio")
    ratio = numerator / denominator
    freedoms = (len(first) - 1, len(second) - 1)
    tail = (1 - level) / 2
    return (ratio,
            ratio / math.sqrt(stats.f.ppf(1 - tail, *freedoms)),
            ratio / math.sqrt(stats.f.ppf(tail, *freedoms)))


def seeded_header(folder, header, name, seed):
    """The corner's header behind a seed of this deck's own. ngspice keeps the first seed option it
    reads, and copy decks of equal structure would otherwise draw equal mismatch from the run's seed."""
    path = folder / f"{name}_header.spice"
    path.write_text(f"* {name}: own mismatch draw\n.option seed={seed}\n.include {header}\n")
    return path


def copy_runs(header, netlist, folder, vdd, code, slowest_s, copies, columns, first_seed):
    """T_SAE of each mismatch copy at one code, deck after deck."""
    stop = clear_of_grid(START_NS + STOP_MARGIN * slowest_s * 1e9 + 1.0)
    rows = []
    for deck_index, first in enumerate(range(0, copies, columns)):
        name = f"code{code}_{deck_index}"
        labels = {f"c{code}_{copy}": code for copy in range(first, min(first + columns, copies))}
        seeded = seeded_header(folder, header, name, first_seed + deck_index)
        waves = simulate(folder, replica_bench.deck(seeded, netlist, vdd, columns=labels, stop=stop), stop, name)
        for label in labels:
            timing = replica_bench.code_timing(waves, label, vdd, restore=False)
            rows.append({"deck": name, "copy": label, "code": code, "tsae_ns": 1e9 * timing["tsae"]})
    return rows


def figures(model_sigma, model_mean, measured):
    """Figures from the model's sigma over mean and mean T_SAE and the copies' T_SAE, each by code."""
    low_code, high_code = CODES
    result = {}
    for code in CODES:
        spread, low, high = sigma_interval(measured[code])
        result[f"model_sigma_code{code}_pct"] = 100 * model_sigma[code]
        result[f"sigma_code{code}_pct"] = 100 * spread
        result[f"sigma_code{code}_low_pct"] = 100 * low
        result[f"sigma_code{code}_high_pct"] = 100 * high
        result[f"model_tsae_code{code}_ns"] = 1e9 * model_mean[code]
        result[f"tsae_code{code}_ns"] = 1e9 * sum(measured[code]) / len(measured[code])
    ratio, low, high = ratio_interval(measured[low_code], measured[high_code])
    model_ratio = model_sigma[low_code] / model_sigma[high_code]
    result.update({
        "sigma_ratio": ratio,
        "sigma_ratio_low": low,
        "sigma_ratio_high": high,
        "model_sigma_ratio": model_ratio,
        "model_ratio_inside": int(low <= model_ratio <= high),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--columns", type=int, default=DECK_COLUMNS, help="replica columns in one deck")
    args = parser.parse_args(argv)
    if args.copies < 2 or args.columns < 1:
        parser.error("a spread needs two copies or more, and a deck one column or more")
    decks_per_code = math.ceil(args.copies / args.columns)
    if len(CODES) * decks_per_code >= SEEDS_PER_RUN:
        parser.error("too many decks for one run's seeds")

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    run_seed = int(os.environ["SIGNOFF_SEED"])

    parts = replica_parts.figures(replica_parts.run(folder, header, netlist, vdd, "parts"), vdd)
    model_sigma = {code: tsae.tsae_sigma_over_mean(sense.on_cells(code), parts) for code in CODES}
    model_mean = {code: tsae.tsae_mean(sense.on_cells(code), parts) for code in CODES}

    # seeds of this run's decks, apart from every other sample's
    rows = []
    for index, code in enumerate(CODES):
        first_seed = SEEDS_PER_RUN * run_seed + 1 + index * decks_per_code
        rows += copy_runs(header, netlist, folder, vdd, code, model_mean[code], args.copies, args.columns,
                          first_seed)

    with open(folder / "copies.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    measured = {code: [1e-9 * row["tsae_ns"] for row in rows if row["code"] == code] for code in CODES}
    for name, value in figures(model_sigma, model_mean, measured).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        sys.exit(1)
