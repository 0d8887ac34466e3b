"""Writes the spread bench's figures, from the first sample at each corner, into doc/model.md."""
import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss_hot")
CODES = (0, 7)
SECTION = "## Spread of T_SAE"
HEADING = "### Against the transistors"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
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


def conclusion(by_corner):
    corners_by_place = {}
    for corner, figures in by_corner.items():
        corners_by_place.setdefault(ratio_place(figures), []).append(corner)
    phrases = [f"{where} {'it' if index else 'the measured 90 % interval'} at {' and '.join(corners)}"
               for index, (where, corners) in enumerate(corners_by_place.items())]
    outside = [f"{corner} code {code}" for corner, figures in by_corner.items() for code in CODES
               if code_place(figures, code) != "inside"]
    if outside:
        sigmas = f"The model's sigma over mean lies outside its measured interval at {', '.join(outside)}."
    else:
        sigmas = "Each of the model's four sigmas over mean lies inside its measured interval."
    return f"The model's ratio lies {' and '.join(phrases)}. {sigmas}"


def report(by_corner, run):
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

    lines += ["", conclusion(by_corner), "", f"The figures are {run}.", ""]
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

    by_corner = {}
    for corner in CORNERS:
        figures = read_figures(args.runs / f"{corner}_sample_1" / "command.log")
        missing = [name for name in ("sigma_ratio", "sigma_ratio_low", "sigma_ratio_high", "model_sigma_ratio")
                   if name not in figures]
        if missing:
            raise ValueError(f"{corner} sample 1 printed no {', '.join(missing)}")
        by_corner[corner] = figures
    args.doc.write_text(replace_section(args.doc.read_text(), report(by_corner, args.run)))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"spread report failed: {error}", file=sys.stderr)
        sys.exit(1)
