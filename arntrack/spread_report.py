"""Writes the figures of a make spread run into doc/model.md, section Spread of T_SAE."""
import argparse
import math
import pathlib
import re
import sys

CORNERS = ("tt", "ss_hot")
CODES = (0, 7)
SECTION = "## Spread of T_SAE"
HEADING = "### Against the transistors"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RATIO_FIGURES = ("sigma_ratio", "sigma_ratio_low", "sigma_ratio_high", "model_sigma_ratio")
CODE_FIGURES = ("model_sigma_code{}_pct", "sigma_code{}_pct", "sigma_code{}_low_pct", "sigma_code{}_high_pct",
                "model_tsae_code{}_ns", "tsae_code{}_ns")


def read_figures(path):
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def place(value, low, high):
    if value < low:
        return "below"
    return "above" if value > high else "inside"


def ratio_place(figures):
    return place(figures["model_sigma_ratio"], figures["sigma_ratio_low"], figures["sigma_ratio_high"])


def code_place(figures, code):
    return place(figures[f"model_sigma_code{code}_pct"], figures[f"sigma_code{code}_low_pct"],
                 figures[f"sigma_code{code}_high_pct"])


def listed(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def conclusion(by_corner):
    corners_by_place = {}
    for corner, figures in by_corner.items():
        corners_by_place.setdefault(ratio_place(figures), []).append(corner)
    phrases = [f"{where} {'it' if index else 'the measured 90 % interval'} at {listed(corners)}"
               for index, (where, corners) in enumerate(corners_by_place.items())]
    points_by_place = {}
    for corner, figures in by_corner.items():
        for code in CODES:
            points_by_place.setdefault(code_place(figures, code), []).append(f"{corner} code {code}")
    points_by_place.pop("inside", None)
    outside = [f"{where} {'it' if index else 'its measured interval'} at {listed(points)}"
               for index, (where, points) in enumerate(points_by_place.items())]
    if outside:
        sigmas = f"The model's sigma over mean lies {', and '.join(outside)}."
    else:
        sigmas = "Each of the model's four sigmas over mean lies inside its measured interval."
    return f"The model's ratio lies {' and '.join(phrases)}. {sigmas}"


def excess(by_corner):
    """Spread of the transistors beyond the model's, in quadrature and in ps, where they spread more."""
    points = []
    for corner, figures in by_corner.items():
        for code in CODES:
            measured, model = figures[f"sigma_code{code}_pct"], figures[f"model_sigma_code{code}_pct"]
            if measured > model:
                extra = 10 * figures[f"tsae_code{code}_ns"] * math.sqrt(measured ** 2 - model ** 2)
                points.append(f"{extra:.1f} ps at {corner} code {code}")
    if not points:
        return ""
    return f"In quadrature the transistors spread more than the model by {listed(points)}."


def second_samples(second):
    """The second samples draw mismatch of their own; both corners of one sample share theirs."""
    ratios = " and ".join(f"{figures['sigma_ratio']:.2f} ({figures['sigma_ratio_low']:.2f} to "
                          f"{figures['sigma_ratio_high']:.2f}) at {corner}" for corner, figures in second.items())
    models = " and ".join(f"{figures['model_sigma_ratio']:.2f}" for figures in second.values())
    return ("Both corners of one sample draw the same mismatch, because the run's seed is the sample's number "
            "at every corner, so the two corners are not independent checks. The second samples of the same "
            f"run draw afresh and give ratios of {ratios}, against the model's {models} from their own parts "
            "decks.")


def report(by_corner, run, second=None):
    lines = [
        HEADING,
        "",
        "`make spread` runs `arntrack/spread_bench.py` from `spread/spread.toml` with mismatch at tt and ss_hot, "
        "outside CI. At each corner the bench runs the parts deck once for the model, then measures 64 mismatch "
        "copies of the drawn replica column at code 0 and 64 at code 7, in decks of eight columns that each draw "
        "from a seed of their own. The interval on a measured sigma over mean is the 90 % chi-square interval of "
        "a sample sigma from 64 copies, and the interval on the ratio of code 0 to code 7 comes from the F "
        "distribution with 63 and 63 degrees of freedom.",
        "",
        "| corner | code | model sigma/mean | transistors sigma/mean | 90 % interval "
        "| model mean T_SAE | transistors mean T_SAE |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures in by_corner.items():
        for code in CODES:
            values = [figures[name.format(code)] for name in CODE_FIGURES]
            model, measured, low, high, model_ns, measured_ns = values
            lines.append(f"| {corner} | {code} | {model:.2f} % | {measured:.2f} % | {low:.2f} to {high:.2f} % "
                         f"| {model_ns:.2f} ns | {measured_ns:.2f} ns |")

    lines += [
        "",
        "| corner | ratio code 0 / code 7, transistors | 90 % interval | model's ratio "
        "| model's ratio against the interval |",
        "|---|---|---|---|---|",
    ]
    for corner, figures in by_corner.items():
        lines.append(f"| {corner} | {figures['sigma_ratio']:.2f} "
                     f"| {figures['sigma_ratio_low']:.2f} to {figures['sigma_ratio_high']:.2f} "
                     f"| {figures['model_sigma_ratio']:.2f} | {ratio_place(figures)} |")

    lines += ["", " ".join(part for part in (conclusion(by_corner), excess(by_corner)) if part)]
    if second:
        lines += ["", second_samples(second)]
    lines += ["", f"The figures are {run}.", ""]
    return "\n".join(lines)


def replace_section(text, block):
    """Puts block at the end of the spread section, in place of an earlier one."""
    start = text.index(SECTION)
    following = text.find("\n## ", start + len(SECTION))
    end = len(text) if following < 0 else following + 1
    section = text[start:end]
    if HEADING in section:
        section = section[:section.index(HEADING)]
    return text[:start] + section.rstrip("\n") + "\n\n" + block + ("\n" if following >= 0 else "") + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the bench's folder of a signoff sim, spec/spread")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the document")
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc/model.md"))
    args = parser.parse_args(argv)

    by_corner, second = {}, {}
    for corner in CORNERS:
        figures = read_figures(args.runs / f"{corner}_sample_1" / "command.log")
        missing = [name for name in RATIO_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{corner} sample 1 printed no {', '.join(missing)}")
        by_corner[corner] = figures

        # the second sample is quoted where it finished
        path = args.runs / f"{corner}_sample_2" / "command.log"
        figures = read_figures(path) if path.exists() else {}
        if all(name in figures for name in RATIO_FIGURES):
            second[corner] = figures
    if len(second) < len(CORNERS):
        second = None
    args.doc.write_text(replace_section(args.doc.read_text(), report(by_corner, args.run, second)))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"spread report failed: {error}", file=sys.stderr)
        sys.exit(1)
