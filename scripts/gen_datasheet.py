#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from one sign-off run of arntrack."""
import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
PLOT_FOLDER = ROOT / "doc" / "datasheet"
CONFIG = ROOT / "signoff" / "arntrack.toml"

PLOT_NAMES = ("timing.png", "tsae_code.png", "split.png", "access.png", "energy_tt.png", "sigma_n.png")

CODES = range(8)
SPREAD_CODES = (0, 7)
ENERGY_PARTS = [
    ("energy_row_pj", "row decoder and wordline drivers"),
    ("energy_precharge_pj", "data bitline precharge"),
    ("energy_replica_pj", "replica column"),
    ("energy_sense_pj", "sense amplifiers"),
    ("energy_dout_pj", "dout latches, write drivers and mux"),
    ("energy_control_pj", "control and column predecoder"),
    ("energy_rest_pj", "not metered (total less the groups)"),
]
TRIM_PASS_FIGURES = ("cold_code", "hot_code", "cold_boundary_code", "hot_boundary_code", "flag", "code")
AGREEMENT_FIGURES = ([f"model_tsae_code{code}_ns" for code in CODES] + [f"tsae_code{code}_ns" for code in CODES]
                     + ["tsae_error_pct"]
                     + [f"model_sigma_code{code}_pct" for code in SPREAD_CODES])
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
CONDITIONS = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(?:, res (\w+), cap (\w+))?")


class RunError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RunError(f"{where} is not finite: {text!r}")
    return value


# run folder

class Run:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.spec = self.folder / "spec"
        self.logs = {}
        if not (self.spec / "values.csv").is_file():
            raise RunError(f"{self.folder} has no spec/values.csv, so it is not a signoff run folder")
        self.values = self.read_values()
        self.report = self.read_json(self.folder / "report.json")

    def read_json(self, path):
        try:
            return json.loads(path.read_text())
        except OSError:
            raise RunError(f"{path} is missing") from None
        except json.JSONDecodeError as error:
            raise RunError(f"{path} is not valid JSON: {error}") from None

    def read_values(self):
        path = self.spec / "values.csv"
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        for field in ("row", "where", "value", "netlist"):
            if rows and field not in rows[0]:
                raise RunError(f"{path} has no {field} column")
        for row in rows:
            row["value"] = number(row["value"], f"{path}: {row['row']} at {row['where']}")
            row["corner"] = re.split(r"[ ,]", row["where"], maxsplit=1)[0]
        return rows

    def log(self, relative):
        """Figures printed in one log of the run, as text keyed by name."""
        if relative not in self.logs:
            path = self.spec / relative
            try:
                text = path.read_text(errors="replace")
            except OSError:
                raise RunError(f"{path} is missing") from None
            found = {}
            for line in text.splitlines():
                match = FIGURE.match(line)
                if not match:
                    continue
                name, value = match.groups()
                if name in found and found[name] != value:
                    raise RunError(f"{path} prints {name} twice, as {found[name]} and {value}")
                found[name] = value
            self.logs[relative] = found
        return self.logs[relative]

    def has(self, relative, name):
        return name in self.log(relative)

    def need(self, relative, name):
        found = self.log(relative)
        if name not in found:
            raise RunError(f"{self.spec / relative} has no figure {name}")
        return number(found[name], f"{name} in {self.spec / relative}")

    def text(self, relative):
        path = self.spec / relative
        try:
            return path.read_text(errors="replace")
        except OSError:
            raise RunError(f"{path} is missing") from None

    def table_rows(self, relative):
        text = self.text(relative).strip().splitlines()
        if len(text) < 2:
            raise RunError(f"{self.spec / relative} holds no row")
        return len(text) - 1

    def corners(self):
        corners = []
        for row in self.values:
            if row["row"] == "read_access" and row["corner"] not in corners:
                corners.append(row["corner"])
        if not corners:
            raise RunError(f"{self.spec / 'values.csv'} has no read_access value, so the corners are unknown")
        return corners

    def samples(self, bench, corner):
        folders = sorted(self.spec.glob(f"{bench}/{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise RunError(f"{self.spec / bench} has no run at {corner}")
        return [f"{bench}/{folder.name}" for folder in folders]

    def row_values(self, name):
        return [row for row in self.values if row["row"] == name]

    def value_at(self, name, where):
        for row in self.values:
            if row["row"] == name and row["where"] == where:
                return row["value"]
        return None

    def source(self, bench):
        """Netlists of a bench's first run, from the cells that signoff wrote for it."""
        runs = sorted(path for path in (self.spec / bench).iterdir() if path.is_dir()) \
            if (self.spec / bench).is_dir() else []
        if not runs:
            raise RunError(f"{self.spec / bench} has no run folder")
        text = self.text(f"{bench}/{runs[0].name}/cells.spice")
        extracted, schematic = [], []
        for line in text.splitlines():
            match = re.match(r"^\* (\w+)(, extracted by \w+)?\s*$", line)
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
        if not extracted and not schematic:
            raise RunError(f"{runs[0]}/cells.spice names no cell, so the bench's netlist is unknown")
        if not extracted:
            return "schematic"
        names = " and ".join(name.replace("_", " ") for name in extracted)
        if not schematic:
            return f"extracted {names}"
        return f"schematic, {names} extracted"


# rows and their judgement

def load_rows(path=CONFIG):
    config = tomllib.loads(path.read_text())
    rows = []
    include = config.get("include")
    if include:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    rows += config.get("spec", [])
    return {row["name"]: row for row in rows}


def limit_text(row):
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"exactly {row['min']:g}"
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def parse_limit(text):
    """Limits as a verdict's text gives them, for example "(at least 6, at most 6)"."""
    limit = {}
    for word, key in (("least", "min"), ("most", "max")):
        match = re.search(rf"at {word} (-?[\d.eE+-]+)[,)]", text)
        if match:
            limit[key] = float(match.group(1))
    return limit


def energy_text(part, value):
    # the unmetered rest is a few fJ either way, so fixed decimals would print it as zero
    return f"{value:.2g}" if part == "energy_rest_pj" else fixed(value, 2)


def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def count_word(count):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"]
    return words[count] if 0 <= count < len(words) else str(count)


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    def excess(value):
        over = value - row["max"] if "max" in row else -math.inf
        under = row["min"] - value if "min" in row else -math.inf
        return max(over, under)
    return max(values, key=lambda entry: excess(entry["value"]))


def row_statuses(run, rows):
    """The run's verdict on each row: met, not met or not measured, and stretch rows marked."""
    spec = run.report.get("checks", {}).get("spec")
    if not spec:
        raise RunError(f"{run.folder / 'report.json'} has no spec check")
    verdicts = {}
    for item in spec.get("items", []):
        verdicts[item["name"]] = (item.get("status"), item.get("text", ""))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)\b(.*)", note)
        if match:
            verdicts[match.group(1)] = ("pass" if match.group(2) == "met" else "fail", match.group(3))

    statuses = {}
    for name, row in rows.items():
        values = run.row_values(name)
        if name not in verdicts:
            if values:
                raise RunError(f"report.json gives no verdict on row {name}, which has values")
            statuses[name] = "not measured"
            continue
        status, text = verdicts[name]

        # the run must have judged the row against the same limits
        for key, value in parse_limit(text).items():
            if key in row and not math.isclose(value, row[key], rel_tol=1e-9):
                raise RunError(f"the run judged {name} against {value:g}, "
                               f"but {CONFIG.relative_to(ROOT)} gives {row[key]:g}")

        if not values:
            statuses[name] = "not measured"
        elif status == "pass":
            outside = [entry for entry in values if not within(row, entry["value"])]
            if outside:
                raise RunError(f"report.json calls {name} met, but {outside[0]['value']:g} at "
                               f"{outside[0]['where']} is outside {limit_text(row)}")
            statuses[name] = "met"
        else:
            statuses[name] = "not met"
        if row.get("stretch") and statuses[name] != "not measured":
            statuses[name] += " (stretch)"
    return statuses


def judged(run, rows, name, where, value):
    """Status of one printed figure against its row, where the run judged it there."""
    recorded = run.value_at(name, where)
    if recorded is None:
        return "not judged"
    if not math.isclose(recorded, value, rel_tol=2e-3, abs_tol=1e-6):
        raise RunError(f"{name} at {where} is {recorded:g} in values.csv but {value:g} in its bench log")
    status = "met" if within(rows[name], value) else "not met"
    return status + (" (stretch)" if rows[name].get("stretch") else "")


# bench timing from the decks

def pin_changes(deck):
    """Pin levels of a deck's PWL sources behind the inverting bench drivers: {pin: [(ns, level)]},
    each change at the middle of its ramp."""
    pins = {}
    for name, body in re.findall(r"^v_(\w+)\s+\w+_n\s+0\s+pwl\((.*)\)\s*$", deck, flags=re.M):
        points = [(float(time), 1 - int(level)) for time, level in re.findall(r"([\d.]+)n\s+\{(\d)\*vdd\}", body)]
        changes = []
        for (time0, level0), (time1, level1) in zip(points, points[1:]):
            if level1 != level0:
                changes.append(((time0 + time1) / 2, level1))
        pins[name] = changes
    return pins


def single(values, what, where):
    values = sorted({round(value, 4) for value in values})
    if len(values) != 1:
        raise RunError(f"{where}: {what} is not the same throughout ({', '.join(f'{v:g}' for v in values)} ns)")
    return values[0]


def clocked_timing(run, relative):
    pins = pin_changes(run.text(relative))
    if "clk" not in pins:
        raise RunError(f"{run.spec / relative} has no clk source")
    rises = [time for time, level in pins["clk"] if level == 1]
    falls = [time for time, level in pins["clk"] if level == 0]
    if len(rises) < 2:
        raise RunError(f"{run.spec / relative}: clk has fewer than two rising edges")
    where = str(run.spec / relative)
    period = single([later - earlier for earlier, later in zip(rises, rises[1:])], "the clock period", where)
    high = single([min(fall for fall in falls if fall > rise) - rise for rise in rises
                   if any(fall > rise for fall in falls)], "the clock high time", where)
    holds, setups = [], []
    for pin, changes in pins.items():
        if pin in ("clk", "wake"):
            continue
        for time, _ in changes:
            before = [rise for rise in rises if rise <= time]
            after = [rise for rise in rises if rise > time]
            if before:
                holds.append(time - before[-1])
            if before and after:
                setups.append(after[0] - time)
    if not holds or not setups:
        raise RunError(f"{where}: no input changes between clock edges")
    return {"period": period, "high": high, "hold": min(holds), "setup": min(setups)}


def wake_timing(run, relative):
    pins = pin_changes(run.text(relative))
    where = str(run.spec / relative)
    if "wake" not in pins or "clk" not in pins:
        raise RunError(f"{where} has no wake or clk source")
    rises = [time for time, level in pins["clk"] if level == 1]
    waits = []
    for time, level in pins["wake"]:
        if level == 1:
            after = [rise for rise in rises if rise > time]
            if not after:
                raise RunError(f"{where}: no clock edge after wake rises at {time:g} ns")
            waits.append(after[0] - time)
    if not waits:
        raise RunError(f"{where}: wake never rises")
    return {"t_wake": single(waits, "wake to the first clock edge", where), "wakes": len(waits)}


def output_load(run, relative):
    deck = run.text(relative)
    match = re.search(r"^\.subckt bench_load .*?^\.ends", deck, flags=re.M | re.S)
    if not match:
        raise RunError(f"{run.spec / relative} has no bench_load subcircuit")
    block = match.group(0)
    wire = re.search(r"^c\w*\s+a\s+\w+\s+([\d.]+)f\s*$", block, flags=re.M)
    widths = dict(re.findall(r"^X([NP])\s.*\bw=([\d.]+)", block, flags=re.M))
    if not wire or set(widths) != {"N", "P"}:
        raise RunError(f"{run.spec / relative}: bench_load is not an inverter with a wire capacitor")
    return {"wire_ff": float(wire.group(1)), "nfet_um": float(widths["N"]), "pfet_um": float(widths["P"])}


# collected figures

def collect(run, replica_folder):
    rows = load_rows()
    data = {"run": run, "rows": rows, "statuses": row_statuses(run, rows), "corners": run.corners(), "missing": []}
    corners = data["corners"]

    # corner conditions
    data["conditions"] = {}
    for corner in corners:
        first = run.text(f"read/{corner}/run.sp").splitlines()[:1]
        match = CONDITIONS.match(first[0]) if first else None
        if not match:
            raise RunError(f"{run.spec / 'read' / corner / 'run.sp'} does not start with its corner's conditions")
        process, vdd, temp, res, cap = match.groups()
        data["conditions"][corner] = {"process": process, "vdd": float(vdd), "temp": float(temp),
                                      "rc": f"{res}, {cap}" if res else "typical"}

    data["sources"] = {bench: run.source(bench)
                       for bench in ("read", "pattern", "wake", "replica", "trim", "retention", "offset", "cell")}

    # whole-macro benches
    data["read"] = {corner: {name: run.need(f"read/{corner}/run.log", name)
                             for name in ["access_ns", "front_ns", "tsae_ns", "back_ns", "energy_pj"]
                             + [part for part, _ in ENERGY_PARTS]}
                    for corner in corners}
    data["pattern"] = {corner: {"correct_bits": run.need(f"pattern/{corner}/post.log", "correct_bits")}
                       for corner in corners}
    data["wake"] = {corner: {"wake_ns": run.need(f"wake/{corner}/run.log", "wake_ns"),
                             "asleep_vddp_v": run.need(f"wake/{corner}/run.log", "asleep_vddp_v"),
                             "wake_errors": run.need(f"wake/{corner}/post.log", "wake_errors")}
                    for corner in corners}
    data["timing"] = {}
    for bench in ("pattern", "read"):
        timings = [clocked_timing(run, f"{bench}/{corner}/run.sp") for corner in corners]
        for key in timings[0]:
            single([timing[key] for timing in timings], f"the {bench} bench's {key}", str(run.spec / bench))
        data["timing"][bench] = timings[0]
    wakes = [wake_timing(run, f"wake/{corner}/run.sp") for corner in corners]
    single([wake["t_wake"] for wake in wakes], "t_wake", str(run.spec / "wake"))
    data["timing"]["wake"] = wakes[0]
    data["load"] = output_load(run, f"read/{corners[0]}/run.sp")

    # retention
    retention = sorted((run.spec / "retention").glob("*"))
    if len(retention) != 1:
        raise RunError(f"{run.spec / 'retention'} should hold exactly one run")
    data["retention_where"] = retention[0].name
    data["retention"] = {name: run.need(f"retention/{retention[0].name}/run.log", name)
                         for name in ("leakage_ua", "header_ua", "flipped_cells")}

    # replica bench
    data["replica"] = {corner: {name: run.need(f"replica/{corner}/command.log", name)
                                for name in [f"tsae_code{code}_ns" for code in CODES]
                                + ["fit_a_ns", "fit_b_ns", "tracking_share_pct", "bitline_share_pct", "rbl_min_v"]}
                       for corner in corners}

    # trim bench
    data["trim"] = {}
    agreement_runs = []
    for corner in corners:
        for relative in run.samples("trim", corner):
            figures = {name: run.need(f"{relative}/command.log", name) for name in TRIM_PASS_FIGURES}
            if figures["flag"] == 0:
                for name in ("split_mv", "tsae_sigma_pct"):
                    figures[name] = run.need(f"{relative}/command.log", name)
                figures["copies"] = run.table_rows(f"{relative}/copies.csv")
            present = [name for name in AGREEMENT_FIGURES if run.has(f"{relative}/command.log", name)]
            if present and len(present) != len(AGREEMENT_FIGURES):
                absent = [name for name in AGREEMENT_FIGURES if name not in present]
                raise RunError(f"{run.spec / relative / 'command.log'} prints part of the model's agreement "
                               f"but not {', '.join(absent)}")
            if present:
                agreement_runs.append(relative)
                for name in AGREEMENT_FIGURES:
                    figures[name] = run.need(f"{relative}/command.log", name)
            sample = int(relative.rsplit("_", 1)[1])
            data["trim"][corner, sample] = figures
    if agreement_runs and len(agreement_runs) != len(data["trim"]):
        raise RunError("only some trim runs print the model's agreement: " + ", ".join(agreement_runs))
    data["agreement"] = bool(agreement_runs)
    if not data["agreement"]:
        data["missing"] += [f"trim.{name}" for name in AGREEMENT_FIGURES]

    # rows without a figure in this run
    data["missing"] += [f"row {name} ({row['figure']})" for name, row in rows.items()
                        if data["statuses"][name] == "not measured"]

    # drawn replica column
    data["layout"] = None
    if replica_folder:
        data["layout"] = collect_layout(pathlib.Path(replica_folder))
    return data


def collect_layout(folder):
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError:
        raise RunError(f"{report_path} is missing") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{report_path} is not valid JSON: {error}") from None
    checks = report.get("checks", {})
    area = report.get("figures", {}).get("replica_column.area_um2")
    if area is None:
        raise RunError(f"{report_path} has no figure replica_column.area_um2")
    layout = {"area_um2": number(area, f"replica_column.area_um2 in {report_path}")}
    for check in ("drc", "lvs"):
        items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == "replica_column"]
        if not items:
            raise RunError(f"{report_path} has no {check} result for replica_column")
        layout[check] = (items[0]["status"], items[0].get("text", ""))

    rows = []
    values_path = folder / "spec" / "values.csv"
    try:
        with open(values_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError:
        raise RunError(f"{values_path} is missing") from None
    items = {item["name"]: item for item in checks.get("spec", {}).get("items", [])}
    layout["rows"] = []
    for row in rows:
        item = items.get(row["row"])
        if item is None:
            raise RunError(f"{report_path} gives no verdict on row {row['row']}")
        value = number(row["value"], f"{values_path}: {row['row']} at {row['where']}")
        limit = parse_limit(item.get("text", ""))
        if not limit:
            raise RunError(f"{report_path} gives no limit for row {row['row']}")
        layout["rows"].append({"row": row["row"], "where": row["where"], "value": value, "unit": row["unit"],
                               "netlist": row["netlist"], "limit": limit,
                               "status": "met" if within(limit, value) else "not met"})
    if not layout["rows"]:
        raise RunError(f"{values_path} holds no value")
    return layout


# plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, name, footer):
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.35")
    figure.savefig(PLOT_FOLDER / name, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def plot_tsae(pyplot, data, footer):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.6))
    figure.subplots_adjust(bottom=0.2, right=0.78)
    for corner in data["corners"]:
        replica = data["replica"][corner]
        measured = [replica[f"tsae_code{code}_ns"] for code in CODES]
        line, = axes.plot(list(CODES), measured, "o", markersize=4, label=corner)
        fine = [code / 10 for code in range(71)]
        axes.plot(fine, [replica["fit_a_ns"] + replica["fit_b_ns"] / (code + 1) for code in fine], "--",
                  color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("trim code (n = code + 1 on-cells per stage)")
    axes.set_ylabel("T_SAE, start to SAE (ns)")
    axes.set_title("T_SAE against trim code, dashed: fit a + b/n")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(pyplot, figure, "tsae_code.png", footer)


def plot_split(pyplot, data, footer):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.2))
    figure.subplots_adjust(bottom=0.22)
    row = data["rows"]["bitline_split"]
    for index, corner in enumerate(data["corners"]):
        samples = [(sample, figures) for (name, sample), figures in data["trim"].items() if name == corner]
        for sample, figures in samples:
            if "split_mv" in figures:
                axes.plot(index, figures["split_mv"], "o", color="C0", markersize=5)
            else:
                axes.annotate("flagged", (index, row["min"]), ha="center", color="C3")
    axes.axhline(row["min"], color="C3", linestyle="--", linewidth=1, label=f"limit {row['min']:g} mV")
    axes.set_xticks(range(len(data["corners"])), data["corners"])
    axes.set_ylim(bottom=0)
    axes.set_ylabel("split at SAE, mean - 5 sigma (mV)")
    axes.set_title("Bitline split at the trimmed code, each mismatch sample")
    axes.legend(loc="lower right")
    save(pyplot, figure, "split.png", footer)


def plot_access(pyplot, data, footer):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.2))
    figure.subplots_adjust(bottom=0.22)
    limit = data["rows"]["read_access"]["max"]
    values = [data["read"][corner]["access_ns"] for corner in data["corners"]]
    bars = axes.bar(range(len(values)), values, color="C0", width=0.6)
    for bar, value in zip(bars, values):
        axes.text(bar.get_x() + bar.get_width() / 2, value + 0.08, f"{value:.2f}", ha="center")
    axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {limit:g} ns")
    axes.set_xticks(range(len(values)), data["corners"])
    axes.set_ylim(0, limit * 1.15)
    axes.set_ylabel("clock to dout (ns)")
    axes.set_title("Read access by corner")
    axes.legend(loc="upper left")
    save(pyplot, figure, "access.png", footer)


def plot_energy(pyplot, data, footer):
    figure, axes = pyplot.subplots(figsize=(6.0, 3.2))
    figure.subplots_adjust(left=0.38, bottom=0.2)
    read = data["read"]["tt"]
    labels = [label for _, label in ENERGY_PARTS]
    values = [read[part] for part, _ in ENERGY_PARTS]
    axes.barh(range(len(values)), values, color="C0")
    for index, (part, _) in enumerate(ENERGY_PARTS):
        axes.text(max(values[index], 0) + 0.03, index, energy_text(part, values[index]), va="center")
    axes.set_yticks(range(len(values)), labels)
    axes.invert_yaxis()
    axes.set_xlim(0, max(values) * 1.2)
    axes.set_xlabel("energy per read at tt (pJ)")
    axes.set_title(f"Read energy by supply group, total {read['energy_pj']:.2f} pJ "
                   f"(limit {data['rows']['read_energy']['max']:g} pJ)")
    save(pyplot, figure, "energy_tt.png", footer)


def plot_sigma(pyplot, data, footer):
    from matplotlib import ticker

    figure, panel = pyplot.subplots(figsize=(4.8, 3.2))
    figure.subplots_adjust(bottom=0.24, right=0.74)
    on_cells = [code + 1 for code in SPREAD_CODES]
    for index, corner in enumerate(data["corners"]):
        samples = [figures for (name, _), figures in data["trim"].items() if name == corner]
        for figures in samples:
            values = [figures[f"model_sigma_code{code}_pct"] for code in SPREAD_CODES]
            panel.plot(on_cells, values, "o-", color=f"C{index}", markersize=4, linewidth=0.8,
                       label=corner if figures is samples[0] else None)
    panel.set_xscale("log")
    panel.set_yscale("log")
    panel.set_xticks(on_cells, [str(n) for n in on_cells])
    panel.xaxis.set_minor_formatter(ticker.NullFormatter())
    panel.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    panel.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    panel.set_xlabel("on-cells per stage, n")
    panel.set_ylabel("model sigma over mean of T_SAE (%)")
    panel.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0))
    save(pyplot, figure, "sigma_n.png", footer)


def plot_timing(pyplot, data, footer):
    """Write, read, sleep and wake, not to scale."""
    timing = data["timing"]
    worst_access = max(data["corners"], key=lambda corner: data["read"][corner]["access_ns"])
    worst_wake = max(data["corners"], key=lambda corner: data["wake"][corner]["wake_ns"])
    figure, axes = pyplot.subplots(figsize=(7.2, 3.4))
    figure.subplots_adjust(left=0.09, right=0.99, top=0.93, bottom=0.1)
    axes.grid(False)
    axes.set_axis_off()
    signals = ["clk", "cs", "we", "addr", "din", "dout", "wake"]
    level = {name: len(signals) - 1 - index for index, name in enumerate(signals)}
    for name in signals:
        axes.text(-0.6, level[name] + 0.25, name, ha="right", va="center")
    slope = 0.25

    def bit(name, changes, end):
        y = level[name]
        xs, ys = [0], [y + 0.5 * changes[0][1]]
        for time, value in changes[1:]:
            xs += [time - slope / 2, time + slope / 2]
            ys += [ys[-1], y + 0.5 * value]
        xs.append(end)
        ys.append(ys[-1])
        axes.plot(xs, ys, color="black", linewidth=1)

    def bus(name, segments):
        y = level[name]
        for start, stop, label in segments:
            outline_x = [start, start + slope, stop - slope, stop, stop - slope, start + slope, start]
            outline_y = [y + 0.25, y + 0.5, y + 0.5, y + 0.25, y, y, y + 0.25]
            unknown = label is None
            axes.fill(outline_x, outline_y, facecolor="0.85" if unknown else "white", edgecolor="black",
                      linewidth=1, hatch="////" if unknown else None)
            if label:
                axes.text((start + stop) / 2, y + 0.25, label, ha="center", va="center", fontsize=7)

    def span(start, stop, y, label, above=True):
        axes.annotate("", xy=(stop, y), xytext=(start, y), arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
        axes.text((start + stop) / 2, y + (0.12 if above else -0.12), label, ha="center",
                  va="bottom" if above else "top", fontsize=6.5)

    # drawn in units of 2 ns, with the hold widened so that it shows
    period = timing["pattern"]["period"] / 2
    high = timing["pattern"]["high"] / 2
    hold = 1.0
    access = data["read"][worst_access]["access_ns"] / 2
    t_wake = timing["wake"]["t_wake"] / 2
    wake_up = data["wake"][worst_wake]["wake_ns"] / 2
    edges = [2.0, 2.0 + period, 2.0 + 2 * period]
    sleep = edges[2] + period - 2
    gap = (sleep + 3, sleep + 6)
    wake = gap[1] + 2
    first = wake + t_wake
    end = first + period + 2

    clock = [(0, 0)]
    for edge in edges:
        clock += [(edge, 1), (edge + high, 0)]
    clock += [(first, 1), (first + high, 0)]
    bit("clk", clock, end)
    bit("cs", [(0, 1), (edges[1] + hold, 0), (wake + 1, 1), (first + hold, 0)], end)
    bit("we", [(0, 1), (edges[0] + hold, 0)], end)
    bit("wake", [(0, 1), (sleep, 0), (wake, 1)], end)
    bus("addr", [(0, edges[0] + hold, "A"), (edges[0] + hold, edges[1] + hold, "A"),
                 (edges[1] + hold, wake + 1, None), (wake + 1, first + hold, "A"), (first + hold, end, None)])
    bus("din", [(0, edges[0] + hold, "D"), (edges[0] + hold, end, None)])
    bus("dout", [(0, edges[1] + access, "previous read"), (edges[1] + access, sleep + 0.5, "D"),
                 (sleep + 0.5, wake + 1, None), (wake + 1, first + access, "0000"), (first + access, end, "D")])
    for x in gap:
        axes.plot([x - 0.3, x + 0.3], [-0.2, level["clk"] + 0.7], color="0.5", linewidth=0.8)
    axes.text((gap[0] + gap[1]) / 2, level["clk"] + 0.85, "sleep", ha="center", fontsize=7)
    for edge in edges + [first]:
        axes.axvline(edge, color="0.75", linewidth=0.5, zorder=0)

    top = level["clk"] + 0.75
    axes.text(edges[0], top + 0.1, "write", ha="center", fontsize=7)
    axes.text(edges[1], top + 0.1, "read", ha="center", fontsize=7)
    axes.text(first, top + 0.1, "first read", ha="center", fontsize=7)
    span(edges[0], edges[0] + hold, level["we"] + 0.65, f"hold {timing['pattern']['hold']:g} ns")
    span(edges[0] + hold, edges[1], level["cs"] + 0.65, f"setup {timing['pattern']['setup']:g} ns")
    span(edges[1], edges[1] + access, level["dout"] + 0.65, f"access {data['read'][worst_access]['access_ns']:.2f} ns")
    span(wake, first, level["wake"] - 0.15, f"t_wake {timing['wake']['t_wake']:g} ns", above=False)
    span(wake, wake + wake_up, level["wake"] - 0.75, f"wake-up {data['wake'][worst_wake]['wake_ns']:.2f} ns",
         above=False)
    axes.set_xlim(-3.5, end + 0.5)
    axes.set_ylim(-1.1, top + 0.5)
    save(pyplot, figure, "timing.png", footer)


# datasheet text

class Writer:
    def __init__(self, run_name):
        self.run_name = run_name
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.lines += [text, ""]

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def caption(self, text):
        self.lines += [f"*{text}, {self.run_name}.*", ""]

    def image(self, name, alt):
        self.lines += [f"![{alt}](datasheet/{name})", ""]


def bench_sources(sources, benches):
    """Caption naming each testbench's netlist, or one netlist for all."""
    if len({sources[bench] for bench in benches}) == 1:
        names = ", ".join(bench.capitalize() if index == 0 else bench for index, bench in enumerate(benches[:-1]))
        return f"{names} and {benches[-1]} testbenches, {pretty(sources[benches[0]])}"
    return ". ".join(f"{bench.capitalize()} testbench, {pretty(sources[bench])}" for bench in benches)


def pretty(source):
    return source.replace("replica column extracted", "with the replica column extracted")


def write_datasheet(data, run_name, replica_folder):
    rows, statuses, corners = data["rows"], data["statuses"], data["corners"]
    sources = data["sources"]
    timing = data["timing"]
    doc = Writer(run_name)
    run = data["run"]

    doc.paragraph(f"*Generated by scripts/gen_datasheet.py from the {run_name} "
                  f"({data['folder_label']}). Generate it again rather than editing it.*")
    doc.paragraph("# arntrack datasheet")
    doc.paragraph(
        "arntrack is a 64-word by 4-bit SRAM hard macro on SKY130 for microcontrollers that wake, log a "
        "burst and sleep again. The array is 16 rows by 16 columns of 6T cells, read through a 4:1 column "
        "mux into four sense amplifiers, and a read or write opens only the four cells of the addressed "
        "word. Sense enable comes from a two-stage replica bitline beside the array. The trim pins set how "
        "many replica cells discharge each stage, and a short trim procedure on the tester picks the code "
        "for each die. In sleep a header switches off the periphery while the array keeps its data.")
    doc.paragraph(
        "Every figure here comes from the sign-off run named in the first line, and each table and plot "
        "says which testbench made it and from what netlist. \"Schematic\" means the hand-written SPICE "
        "netlists with the PDK's models, junction areas and estimated wire loads. \"Extracted\" means the "
        "netlist extracted from the drawn layout, and \"model\" the Python sense-timing model that the trim "
        "testbench runs. Only the replica column is drawn so far, so the whole-macro testbenches simulate "
        "it extracted and every other block from its schematic.")
    doc.paragraph("The corners of the run are listed below. The specification covers 1.62 to 1.98 V and "
                  "-40 to 125 C.")
    doc.table(["corner", "process", "vdd", "temperature", "resistors, capacitors"],
              [[corner, c["process"], f"{c['vdd']:.2f} V", f"{c['temp']:g} C", c["rc"]]
               for corner, c in data["conditions"].items()])

    # pins
    doc.paragraph("## Pins")
    doc.table(["pin", "direction", "function"], [
        ["clk", "in", "the rising edge starts an access, and a write lasts the high phase"],
        ["cs", "in", "access enable, sampled at the rising edge"],
        ["we", "in", "1 writes din and 0 reads, sampled at the rising edge"],
        ["addr[5:0]", "in", "addr[5:2] selects the row and addr[1:0] the mux position"],
        ["din[3:0]", "in", "write data, sampled at the rising edge"],
        ["dout[3:0]", "out", "read data, held until the next read completes, and 0 after wake until the first read"],
        ["trim[2:0]", "in", "n = trim + 1 replica on-cells per stage, held at the die's trimmed code"],
        ["wake", "in", "1 powers the periphery, 0 is retention sleep with every wordline clamped low"],
        ["vdd, vss", "supply", "1.62 to 1.98 V, feeding the array and the always-on logic directly and "
                               "the periphery through the header"],
    ])
    doc.paragraph(
        "Bit b of a word is stored in column 4b + addr[1:0] of its row. For example address 6 is row 1, "
        "mux position 2, and its bit 3 sits in column 14. The inputs reach the periphery on gates only, so "
        "no input powers the periphery while the header is off.")

    # operation
    doc.paragraph("## Operation")
    doc.paragraph(
        "Flip-flops take addr, din, cs and we at the rising edge of clk and hold them for the whole cycle. "
        "With cs and we high the word is written while clk is high. With cs high and we low the word is "
        "read, and dout changes within the read access time after the edge. dout then holds its value "
        "until the next read completes. A cycle with cs low does nothing. "
        "The trim pins must be static while the macro is clocked.")
    doc.image("timing.png", "timing diagram")
    worst_access = max(corners, key=lambda corner: data["read"][corner]["access_ns"])
    doc.caption(
        "Timing diagram, not to scale, with the bench timing of the pattern and wake testbenches and the "
        f"slowest read access ({worst_access}, read testbench, {pretty(sources['read'])}) and wake-up "
        f"({max(corners, key=lambda corner: data['wake'][corner]['wake_ns'])}, wake testbench)")

    pattern_timing = timing["pattern"]
    doc.paragraph(
        f"The pattern and read testbenches clock the macro at {pattern_timing['period']:g} ns "
        f"({1e3 / pattern_timing['period']:g} MHz) with clk high for {pattern_timing['high']:g} ns, and "
        f"change every input {pattern_timing['hold']:g} ns after each rising edge. The inputs of every "
        f"access after the first are therefore set up {pattern_timing['setup']:g} ns before its edge and held "
        f"{pattern_timing['hold']:g} ns after it. Each pin is driven through a PDK inverter from a "
        f"0.1 ns ramp, and each dout pin drives a PDK inverter (nfet {data['load']['nfet_um']:g} um, pfet "
        f"{data['load']['pfet_um']:g} um wide) and {data['load']['wire_ff']:g} fF of wire.")

    # AC
    doc.paragraph("## AC characteristics")
    access_row, wake_row, function_row = rows["read_access"], rows["wake_up"], rows["function"]
    table = []
    for corner in corners:
        read = data["read"][corner]
        access = judged(run, rows, "read_access", corner, read["access_ns"])
        wake_ns = data["wake"][corner]["wake_ns"]
        wake_status = judged(run, rows, "wake_up", corner, wake_ns)
        bits = data["pattern"][corner]["correct_bits"]
        bits_status = judged(run, rows, "function", corner, bits)
        table.append([corner, f"{read['access_ns']:.2f} ({access})", f"{read['front_ns']:.2f}",
                      f"{read['tsae_ns']:.2f}", f"{read['back_ns']:.2f}", f"{wake_ns:.2f} ({wake_status})",
                      f"{bits:g} ({bits_status})"])
    doc.table(["corner", f"read access, ns ({limit_text(access_row)})", "clock to start, ns", "T_SAE, ns",
               "SAE to dout, ns", f"wake-up, ns ({limit_text(wake_row)})",
               f"checkerboard bits ({limit_text(function_row)})"], table)
    doc.caption(bench_sources(sources, ("read", "wake", "pattern")))
    doc.paragraph(
        "Read access runs from clk at 50 % to dout at 50 % on the word at address 63 (row 15, mux position 3, "
        "the far end of the decoder and wordline), worst over the four bits of three reads in which every "
        "dout bit flips, the first of them the first read after the wake at the start of the testbench. "
        "Every cell select of the replica column is high in precharge, which clears the off-cells' inner "
        "nodes before each read, so that first read takes as long as a later one. "
        "The read splits at the replica into clock to start, T_SAE and SAE to dout, each "
        "the worst over the measured reads, so their sum differs slightly from the access figure. "
        "The checkerboard is the pattern testbench, which writes and reads a checkerboard and its inverse on "
        "16 words that cover every row and mux position.")
    doc.image("access.png", "read access by corner")
    doc.caption(f"Read access by corner, read testbench, {pretty(sources['read'])}")
    doc.table(["parameter", "value", "shown by"], [
        ["clock period", f"{pattern_timing['period']:g} ns tested, minimum not measured",
         "pattern and read testbenches at every corner"],
        ["clock high time (write pulse)", f"{pattern_timing['high']:g} ns tested, minimum not measured",
         "pattern testbench at every corner"],
        ["input setup before the rising edge", f"{pattern_timing['setup']:g} ns tested, shorter not tested",
         "pattern testbench at every corner"],
        ["input hold after the rising edge", f"{pattern_timing['hold']:g} ns tested, shorter not tested",
         "pattern testbench at every corner"],
        ["wake to the first rising edge (t_wake)", f"{timing['wake']['t_wake']:g} ns tested, shorter not tested",
         "wake testbench at every corner"],
    ])
    doc.caption("Bench timing read from the decks of the pattern, read and wake testbenches")
    doc.paragraph(
        "The shortest cycle, the shortest write pulse and the shortest setup and hold times have not "
        "been measured, so the tested values above are the only ones that the macro is known to meet.")

    # power modes
    doc.paragraph("## Power modes")
    doc.paragraph(
        "Sleep is entered by taking wake low with clk low and no access running. The always-on logic "
        "then resets the control, clamps every wordline low, clears dout and turns the header off, and the "
        "array keeps its data on vdd. While wake is low dout is undefined and every other input is ignored. "
        "wake must also be low while vdd ramps up.")
    doc.paragraph(
        f"To wake, wake is raised. clk may be at either level, and the first rising edge may come "
        f"t_wake = {timing['wake']['t_wake']:g} ns later. An access needs a new rising edge after wake "
        "rises, and dout reads 0 until the first read completes. The wake testbench ramps vdd with wake low, "
        "wakes the macro, writes, sleeps with clk high and a write set up on the pins, wakes again and reads "
        f"at t_wake. Wake-up in the table above runs from wake at 50 % to dout at 50 % on the first read, "
        f"worst over the four bits and {count_word(timing['wake']['wakes'])} wakes, so it contains t_wake and one read "
        "access. It is not a minimum wake time, which was not measured.")
    table = []
    for corner in corners:
        wake = data["wake"][corner]
        status = judged(run, rows, "wake_retention", corner, wake["wake_errors"])
        table.append([corner, f"{1e3 * wake['asleep_vddp_v']:.2f}", f"{wake['wake_errors']:g} ({status})"])
    doc.table(["corner", "vddp before each wake, mV (worst)",
               f"cells changed or bits read wrong ({limit_text(rows['wake_retention'])})"], table)
    doc.caption(f"Wake testbench, {pretty(sources['wake'])}")

    # DC
    doc.paragraph("## DC characteristics and energy")
    retention = data["retention"]
    where = data["retention_where"].replace("_temp_", " temp=")
    leak_status = judged(run, rows, "retention_leakage", where, retention["leakage_ua"])
    flip_status = judged(run, rows, "retention_flips", where, retention["flipped_cells"])
    match = re.match(r"(\w+) temp=(-?[\d.]+)", where)
    at = f"{match.group(1)}, {match.group(2)} C" if match else where
    doc.table(["figure", "condition", "value", "limit", "status"], [
        ["retention leakage from vdd", f"sleep, {at}", f"{retention['leakage_ua']:.4f} uA",
         limit_text(rows["retention_leakage"]), leak_status],
        ["header leakage into vddp less the vddp discharge current", f"sleep, {at}", f"{retention['header_ua']:.4f} uA",
         "none", "not judged"],
        ["cells flipped in sleep", f"sleep, {at}", f"{retention['flipped_cells']:g}",
         limit_text(rows["retention_flips"]), flip_status],
    ])
    doc.caption(f"Retention testbench, {pretty(sources['retention'])}")
    doc.paragraph(
        "The retention testbench holds the array, the header, the clamps and the always-on logic in sleep "
        "and averages the supply current once the periphery has decayed. The header current is printed with "
        "the testbench's sign, positive into vddp.")

    energy_row = rows["read_energy"]
    table = []
    for corner in corners:
        read = data["read"][corner]
        status = judged(run, rows, "read_energy", corner, read["energy_pj"])
        table.append([corner, f"{read['energy_pj']:.2f} ({status})"]
                     + [energy_text(part, read[part]) for part, _ in ENERGY_PARTS])
    doc.table(["corner", f"read energy, pJ ({limit_text(energy_row)})"] + [label for _, label in ENERGY_PARTS], table)
    doc.caption(f"Read testbench, {pretty(sources['read'])}")
    doc.paragraph(
        f"Read energy is the supply energy of one read cycle at {1e3 / timing['read']['period']:g} MHz, "
        "averaged over two reads of the word at address 63, each right after a write that inverts that "
        "word, so that every dout bit flips. It is split by the charge through a 0 V source in each "
        "supply group of the periphery. Reads that change the address draw more, and miss the limit as "
        "well. The specification judges read energy at tt only, so the other corners are shown for "
        "reference and are not judged.")
    doc.image("energy_tt.png", "read energy by supply group at tt")
    doc.caption(f"Read energy by supply group at tt, read testbench, {pretty(sources['read'])}")

    write_trim(doc, data)
    write_sense(doc, data)
    write_offset(doc, data)
    write_area(doc, data, replica_folder)
    write_rows(doc, data)
    return "\n".join(doc.lines).rstrip() + "\n"


def write_trim(doc, data):
    rows, corners, run = data["rows"], data["corners"], data["run"]
    sources, timing = data["sources"], data["timing"]
    access_limit = rows["read_access"]["max"]
    doc.paragraph("## Trim")
    doc.paragraph(
        "Each die is trimmed once on the tester by the trim search (rtl/trim_search.sv), a small logic "
        "block that drives the macro's pins and reads dout back. A pass starts at the fastest code, 7, "
        "writes a 16-word checkerboard, reads it back, and then does the same with the inverse. After a "
        "wrong read it steps one code slower and starts again, and it stops at code 0 without wrapping. "
        "The pass's code is the first at which both patterns read back correctly. We run one pass cold and "
        "one hot, and the die is shipped with the slower of the two codes less one, which leaves one code of "
        "guard.")
    doc.paragraph(
        "The checkerboard word k (k = 0 to 15) is at address 4k + (k mod 4), so the search covers every row "
        "and mux position. It holds 0101 on even k and 1010 on odd k, and the inverse swaps them. The search "
        "overwrites these 16 words.")

    doc.paragraph("### Procedure on the tester")
    doc.add(
        "1. Power the macro at vdd = 1.62 V with wake low while vdd ramps, then raise wake and wait at "
        "least t_wake before the first clock edge.",
        "2. Assert rst_n (low) and release it at a falling edge of clk, since its release must be "
        "synchronous to clk. Reset clears both passes' results and holds the macro's cs low.",
        "3. Set limit_code as described below and keep it static from here on.",
        "4. Bring the die to -40 C. Set pass_hot to 0 and raise start for one clock cycle. Clock until busy "
        "falls, then record cold_code and cold_valid.",
        "5. Bring the die to 125 C. Set pass_hot to 1, raise start for one clock cycle, clock until busy "
        "falls and record hot_code and hot_valid.",
        "6. Read final_code, final_valid and flag. Ship the die only when final_valid is 1 and flag is 0, "
        "and drive trim[2:0] with final_code whenever the macro is in use.",
        "7. To test again, assert rst_n, or rerun one pass, which clears only that pass's result.",
        "")
    doc.paragraph(
        "A pass tries at most eight codes, each taking 33 clock cycles for the checkerboard and 33 for its "
        "inverse, so busy falls at most 528 cycles after the start edge. The search and the macro share clk, "
        "and the search changes the macro's inputs one clock-to-output delay after each rising edge, as the "
        f"testbenches do {fixed(timing['pattern']['hold'], 1)} ns after it. No shorter hold was tested, so the "
        "search's clock-to-output delay, less any delay of the clock from the search to the macro, must be "
        f"at least {fixed(timing['pattern']['hold'], 1)} ns. We run the search at the testbenches' "
        f"{timing['pattern']['period']:g} ns clock, because no other period was tested.")
    doc.paragraph(
        "The flag is raised when a pass reaches code 0 without a passing code, when both passes are done "
        "and the slower code is 0 (no code is left for the guard), or when the final code is slower than "
        "limit_code. A failed pass raises the flag at once, and the other two conditions are checked "
        "once both passes have found a code. final_valid is 1 only when both passes have found a code since "
        "the last reset and none of these holds, and final_code means nothing while final_valid is 0.")
    doc.paragraph(
        f"limit_code is the slowest code at which read access still meets {access_limit:g} ns. Each "
        "temperature has its own such code, and limit_code is a single input, so it must be the limit of "
        "the temperature at which the macro reads more slowly, which is the larger of the two codes. When no "
        f"code meets {access_limit:g} ns at one of the temperatures, that limit is 8 and every die is flagged.")
    doc.table(["pin", "direction", "function"], [
        ["clk", "in", "the tester's clock, shared with the macro"],
        ["rst_n", "in", "active low, asynchronous assert, release synchronous to clk"],
        ["start", "in", "one-cycle pulse that runs one pass, taken only while busy is 0"],
        ["pass_hot", "in", "0 for the cold pass and 1 for the hot pass, sampled with start"],
        ["limit_code[3:0]", "in", f"slowest code that meets {access_limit:g} ns read access at both "
                                  "temperatures, 8 when none does"],
        ["cs, we, addr[5:0], din[3:0], trim[2:0]", "out", "to the macro's pins of the same names, changed at "
                                                          "the rising edge"],
        ["dout[3:0]", "in", "from the macro's dout, compared at the rising edge after each read"],
        ["busy", "out", "1 while a pass runs"],
        ["cold_code[2:0], cold_valid", "out", "first passing code of the cold pass, valid when it found one"],
        ["hot_code[2:0], hot_valid", "out", "first passing code of the hot pass, valid when it found one"],
        ["final_code[2:0], final_valid", "out", "the slower pass's code less one, valid when the die can ship"],
        ["flag", "out", "the die fails trim"],
    ])
    logic_rows = ["logic_bench", "flow_violations", "flow_setup_slack", "flow_hold_slack"]
    unmeasured = [name for name in logic_rows if data["statuses"].get(name) == "not measured"]
    if unmeasured:
        doc.paragraph(
            f"In this run the trim search's own rows ({', '.join(unmeasured)}) have no figure, so its "
            "logic is described here from rtl/trim_search.sv and is not signed off by this run.")

    doc.paragraph("### Trim in the run")
    copies = sorted({figures["copies"] for figures in data["trim"].values() if "copies" in figures})
    doc.paragraph(
        "The trim testbench runs the same search on the model at each corner's process and 1.62 V, with "
        "block decks at -40 C and 125 C. A code passes in the model when the weakest of the 64 tested bits "
        "splits enough for the sense amplifier. The boundary codes are the model's slowest codes whose T_SAE "
        f"still fits {access_limit:g} ns read access, and limit_code is the larger of them. The testbench "
        f"then measures {' or '.join(count_word(int(count)) for count in copies) or 'no'} mismatch copies of "
        "the replica column and a data column at the code found, on transistors at the corner itself.")
    table = []
    limits = {}
    for (corner, sample), figures in data["trim"].items():
        where = f"{corner} sample {sample}"
        limit_code = max(figures["cold_boundary_code"], figures["hot_boundary_code"])
        limits.setdefault(data["conditions"][corner]["process"], set()).add(limit_code)
        code = figures["code"]
        code_status = judged(run, rows, "trim_code", where, code)
        if figures["flag"]:
            split, spread = "none, die flagged", "none, die flagged"
        else:
            split_status = judged(run, rows, "bitline_split", where, figures["split_mv"])
            spread_status = judged(run, rows, "tsae_spread", where, figures["tsae_sigma_pct"])
            stretch_status = judged(run, rows, "tsae_spread_stretch", where, figures["tsae_sigma_pct"])
            split = f"{figures['split_mv']:.1f} ({split_status})"
            spread = f"{figures['tsae_sigma_pct']:.2f} ({spread_status}, stretch {stretch_status.split(' (')[0]})"
        table.append([corner, f"{sample}", pass_code(figures["cold_code"]), pass_code(figures["hot_code"]),
                      f"{figures['cold_boundary_code']:g}", f"{figures['hot_boundary_code']:g}",
                      f"{limit_code:g}", f"{code:g} ({code_status})", f"{figures['flag']:g}", split, spread])
    doc.table(["corner", "sample", "cold code", "hot code", "cold boundary", "hot boundary", "limit_code",
               f"final code ({limit_text(rows['trim_code'])})", "flag",
               f"split, mV ({limit_text(rows['bitline_split'])})",
               f"T_SAE sigma/mean, % ({limit_text(rows['tsae_spread'])}, stretch "
               f"{limit_text(rows['tsae_spread_stretch'])})"], table)
    doc.caption(
        f"Trim testbench. Codes, boundaries and flag from the model (block decks, {pretty(sources['trim'])}), "
        f"split and spread on transistors ({pretty(sources['trim'])})")
    doc.paragraph(
        "The split is the bitline split at SAE, mean minus 5 sigma over the copies, and the spread is "
        "sigma over mean of T_SAE over the same copies. A final code of -1 means that the model flagged "
        "the die.")
    processes = [f"{' or '.join(f'{code:g}' for code in sorted(codes))} at the {process} process"
                 for process, codes in limits.items()]
    processes = ", ".join(processes[:-1]) + " and " + processes[-1] if len(processes) > 1 else processes[0]
    largest = max(code for codes in limits.values() for code in codes)
    doc.paragraph(
        f"In this run the model's limit_code is {processes}. A tester that does not know the die's process "
        f"needs the largest of these, {largest:g}, to stay within {access_limit:g} ns.")
    doc.image("split.png", "bitline split by corner")
    doc.caption(f"Bitline split at the trimmed code, trim testbench on transistors, {pretty(sources['trim'])}")


def pass_code(code):
    return "none" if code < 0 else f"{code:g}"


def write_offset(doc, data):
    row, run = data["rows"]["sa_offset"], data["run"]
    values = [entry for entry in run.values if entry["row"] == "sa_offset"]
    if not values:
        raise RunError(f"{run.spec / 'values.csv'} has no sa_offset value")
    doc.paragraph("### Sense amplifier offset")
    doc.paragraph(
        "The offset testbench applies the split as a read does. Both bitlines sit at vddp through the "
        "precharge phase of a 20 ns cycle, and on a read one of them falls by the split while the other "
        "stays at vddp. After each read the split steps against dout until it cycles between the two "
        "splits at which the read changes, and the offset is their middle.")
    table = [[entry["where"], f"{entry['value']:.2f} ({'met' if within(row, entry['value']) else 'not met'})"]
             for entry in values]
    doc.table(["corner", f"offset sigma, mV ({limit_text(row)})"], table)
    doc.caption(f"Offset testbench, {pretty(data['sources']['offset'])}")


def write_sense(doc, data):
    rows, corners, run = data["rows"], data["corners"], data["run"]
    sources = data["sources"]
    doc.paragraph("## Sense timing")
    doc.paragraph(
        "T_SAE, from the replica's start to SAE, falls with the number of on-cells n per stage as "
        "T_SAE = a + b/n. Only b/n tracks the cell current, and a holds the wordline driver, the stage "
        "handovers and the SAE driver. The replica testbench measures eight replica columns, one at each "
        "code, without mismatch.")
    doc.image("tsae_code.png", "T_SAE against trim code")
    doc.caption(f"T_SAE against code, replica testbench, {pretty(sources['replica'])}")
    table = []
    for corner in corners:
        replica = data["replica"][corner]
        share = judged(run, rows, "bitline_share", corner, replica["bitline_share_pct"])
        table.append([corner, f"{replica['tsae_code0_ns']:.2f}", f"{replica['tsae_code7_ns']:.2f}",
                      f"{replica['fit_a_ns']:.2f}", f"{replica['fit_b_ns']:.2f}",
                      f"{replica['tracking_share_pct']:.1f}", f"{replica['bitline_share_pct']:.1f} ({share})",
                      f"{1e3 * replica['rbl_min_v']:.0f}"])
    doc.table(["corner", "T_SAE code 0, ns", "T_SAE code 7, ns", "a, ns", "b, ns",
               "tracking share b/(n T_SAE) at code 6, %",
               f"bench-defined bitline part at code 6, % ({limit_text(rows['bitline_share'])})",
               "sub-bitline minimum, mV"], table)
    doc.caption(f"Replica testbench, {pretty(sources['replica'])}")

    doc.paragraph("### Model against transistors")
    if not data["agreement"]:
        doc.paragraph(
            "This run's trim testbench printed no model T_SAE and no spread by code (model_tsae_code0_ns to "
            "model_tsae_code7_ns, tsae_code0_ns to tsae_code7_ns, tsae_error_pct, model_sigma_code0_pct and "
            "model_sigma_code7_pct), so the model's agreement with the "
            "transistors and the spread against n are not shown. The model_agreement row is "
            f"{data['statuses']['model_agreement']} in this run.")
        return
    agreement_row = rows["model_agreement"]
    table = []
    for (corner, sample), figures in data["trim"].items():
        status = judged(run, rows, "model_agreement", f"{corner} sample {sample}", figures["tsae_error_pct"])
        table.append([corner, f"{sample}"]
                     + [f"{figures[f'model_tsae_code{code}_ns']:.2f} / {figures[f'tsae_code{code}_ns']:.2f}"
                        for code in SPREAD_CODES]
                     + [f"{figures['tsae_error_pct']:.1f} ({status})"]
                     + [f"{figures[f'model_sigma_code{code}_pct']:.2f}" for code in SPREAD_CODES])
    doc.table(["corner", "sample", "T_SAE code 0, model / transistors, ns", "T_SAE code 7, model / transistors, ns",
               f"worst error over the eight codes, % ({limit_text(agreement_row)})",
               "model sigma/mean code 0, %", "model sigma/mean code 7, %"], table)
    doc.caption(f"Trim testbench, model against transistors ({pretty(sources['trim'])})")
    doc.paragraph(
        "The trim testbench measures one replica column at each code, so it gives no spread on transistors. "
        "`make spread` compares the model's spread at codes 0 and 7 with 64 mismatch copies of the replica "
        "column at each, outside CI (doc/model.md).")
    doc.image("sigma_n.png", "model sigma over mean of T_SAE against n")
    doc.caption(f"Model sigma over mean of T_SAE against n at codes 0 and 7, trim testbench "
                f"({pretty(sources['trim'])})")


def write_area(doc, data, replica_folder):
    doc.paragraph("## Area")
    layout = data["layout"]
    if layout is None:
        doc.paragraph(
            "No replica_column run was given to the generator, so this datasheet reports no area. The "
            "array and the periphery are not drawn.")
        return
    lvs_status, lvs_text = layout["lvs"]
    drc_status, drc_text = layout["drc"]
    area = layout["area_um2"]
    doc.paragraph(
        f"Only the replica column is drawn. Its area is {area:.0f} um2 ({area * 1e-6:.4f} mm2), from the "
        f"replica_column configuration of the same run ({'/'.join(replica_folder.parts[-3:])}). The array, row decoder, "
        "control, sense amplifiers, dout latches and power switch are simulated from their schematics and "
        "have no layout yet, so no area is given for them or for the whole macro.")
    table = [["area", f"{area:.0f} um2", "", "reported"],
             ["DRC", drc_text, "no violation", "met" if drc_status == "pass" else "not met"],
             ["LVS", lvs_text, "match", "met" if lvs_status == "pass" else "not met"]]
    for row in layout["rows"]:
        limit = dict(row["limit"], unit=row["unit"])
        source = "extracted" if row["netlist"] == "layout" else row["netlist"]
        table.append([f"{row['row']} at {row['where']} ({source})", f"{row['value']:.2f} {row['unit']}",
                      limit_text(limit), row["status"]])
    doc.table(["figure", "value", "limit", "status"], table)
    doc.caption("replica_column configuration, the drawn replica column and its extracted netlist")
    abouts = load_rows(ROOT / "signoff" / "replica_column.toml")
    for name in dict.fromkeys(row["row"] for row in layout["rows"]):
        if name in abouts and abouts[name].get("about"):
            doc.paragraph(f"The row {name} measures {abouts[name]['about']}.")


def write_rows(doc, data):
    rows, statuses, run = data["rows"], data["statuses"], data["run"]
    doc.paragraph("## Sign-off rows")
    doc.paragraph(
        "Every row of the run is listed below with its worst value. Rows that are not met, and parts "
        "not yet built, stand in signoff/pending with their reasons.")
    sources = data["sources"]
    table = []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        if bench == "trim" and figure == "code":
            source = f"model ({pretty(sources['trim'])})"
        elif bench == "trim" and figure == "tsae_error_pct":
            source = f"model against {pretty(sources['trim'])}"
        elif bench in sources:
            source = pretty(sources[bench])
        elif bench == "logic":
            source = "logic simulation"
        else:
            source = "logic flow"
        values = run.row_values(name)
        if values:
            entry = worst(row, values)
            value = f"{entry['value']:.4g} {row.get('unit', '')} ({entry['where']})"
        else:
            value = "none in this run"
        table.append([name, row.get("about", ""), limit_text(row), value, source, statuses[name]])
    doc.table(["row", "figure", "limit", "worst value", "source", "status"], table)
    doc.caption("Sign-off rows, values.csv and report.json of the run")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="build/signoff/arntrack of a signoff run")
    parser.add_argument("--run", required=True, help='how the run is named in the datasheet, for example '
                                                     '"fresh-clone CI run of commit 992a041, 2026-12-24"')
    parser.add_argument("--replica-run", help="build/signoff/replica_column of the same run")
    args = parser.parse_args(argv)

    try:
        run = Run(args.run_folder)
        data = collect(run, args.replica_run)
        data["folder_label"] = "/".join(pathlib.Path(args.run_folder).resolve().parts[-3:])
        replica_folder = pathlib.Path(args.replica_run).resolve() if args.replica_run else None

        # nothing is written until every figure has been read
        text = write_datasheet(data, args.run, replica_folder)
    except RunError as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    try:
        pyplot = plotting()
    except ImportError:
        print("gen_datasheet: matplotlib is missing, install it with .venv/bin/pip install matplotlib",
              file=sys.stderr)
        return 1

    PLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    plot_timing(pyplot, data, f"{args.run}. Bench timing and the slowest corner's figures, not to scale.")
    plot_access(pyplot, data, f"{args.run}. Read testbench, {pretty(data['sources']['read'])}.")
    plot_energy(pyplot, data, f"{args.run}. Read testbench, {pretty(data['sources']['read'])}.")
    plot_tsae(pyplot, data, f"{args.run}. Replica testbench, {pretty(data['sources']['replica'])}.")
    plot_split(pyplot, data, f"{args.run}. Trim testbench on transistors, {pretty(data['sources']['trim'])}.")
    written = {"timing.png", "access.png", "energy_tt.png", "tsae_code.png", "split.png"}
    if data["agreement"]:
        plot_sigma(pyplot, data, f"{args.run}. Trim testbench, model "
                                 f"({pretty(data['sources']['trim'])}).")
        written.add("sigma_n.png")
    for name in PLOT_NAMES:
        if name not in written and (PLOT_FOLDER / name).exists():
            (PLOT_FOLDER / name).unlink()
    DATASHEET.write_text(text)

    print(f"wrote {DATASHEET.relative_to(ROOT)} and {len(written)} plots in {PLOT_FOLDER.relative_to(ROOT)}")
    if data["missing"]:
        print("not in this run: " + ", ".join(data["missing"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
