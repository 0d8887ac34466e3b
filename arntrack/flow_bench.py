"""Flow bench: trim_search through the stock OpenROAD flow, timed at the slow and fast corners."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNER_SCRIPT = FLOW / "corner_sta.tcl"
RTL = ROOT / "rtl" / "trim_search.sv"
CORNERS = ("slow", "fast")
NUM_CORES = 2
LOG_TAIL_LINES = 30


class ReportError(ValueError):
    """A flow or timing report that is missing or cannot be read."""


def count_drc(text):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise ReportError("DRC report holds no violation records")
    return count


def count_antennas(text):
    """Violating nets in a check_antennas report, which is empty when there are none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^Net[:\s]", text, re.MULTILINE))
    if count == 0:
        raise ReportError("antenna report holds no net records")
    return count


def worst_slacks(text):
    """Setup and hold worst slack, in ns, from report_worst_slack -max and -min."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack '{found[0]}' is not a number") from None
        # OpenSTA gives INF when no path is constrained
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack is {found[0]}")
        slacks[check] = value
    return slacks


def worst_over_corners(per_corner):
    """Worst setup and hold slack over the corners, from {corner: {"setup": s, "hold": h}}."""
    if not per_corner:
        raise ReportError("no corner was timed")
    return {check: min(slacks[check] for slacks in per_corner.values()) for check in ("setup", "hold")}


def design_size(metrics):
    """Standard cells other than taps and fillers, and die area, from the final metrics."""
    try:
        instances = metrics["finish__design__instance__count__stdcell"]
        taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
        die_um2 = metrics["finish__design__die__area"]
    except (KeyError, TypeError):
        raise ReportError("final metrics lack the instance count or die area") from None
    return int(instances) - int(taps), float(die_um2)


def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_variables(make_command, names, work):
    """Values the flow gives to its own variables, from its print- targets."""
    result = subprocess.run(make_command + [f"print-{name}" for name in names], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the flow's Makefile could not be read:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise RuntimeError(f"the flow left {', '.join(missing)} unset")
    return values


def run_logged(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL_LINES:]
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n"
                           + "\n".join(tail))
    return log_path.read_text(errors="replace")


def time_corner(corner, odb, sdc, libraries, rc_rules, work):
    env = dict(os.environ, STA_ODB=str(odb), STA_SDC=sdc, STA_LIBERTY=libraries,
               STA_RC_RULES=rc_rules, STA_SPEF=str(work / f"{corner}.spef"))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(NUM_CORES),
               str(CORNER_SCRIPT)]
    text = run_logged(command, work / f"sta_{corner}.log", work, env)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise ReportError(f"openroad reported an error at the {corner} corner")
    return worst_slacks(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=pathlib.Path, default=RTL,
                        help="trim_search source to run instead of the project's")
    args = parser.parse_args(argv)

    verilog = args.verilog.resolve()
    if not verilog.is_file():
        raise RuntimeError(f"{verilog} is missing")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])

    # The flow's make rules do not follow config.mk or the hook scripts, so every run starts from
    # an empty work folder.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"VERILOG_FILES={verilog}"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE"]
    names += [f"{corner.upper()}_{kind}" for corner in CORNERS for kind in ("LIB_FILES", "RC_RULES")]
    variables = flow_variables(make, names, work)

    # Yosys's abc can hang under a long TMPDIR when TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp")
    run_logged(make + ["finish"], work / "flow.log", work, env)

    results = pathlib.Path(variables["RESULTS_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    drc = count_drc(read_report(reports / "5_route_drc.rpt"))
    antennas = count_antennas(read_report(reports / "drt_antennas.log"))
    try:
        metrics = json.loads(read_report(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics cannot be read: {error}") from None
    cells, die_um2 = design_size(metrics)

    odb = results / "6_final.odb"
    if not odb.is_file():
        raise ReportError(f"{odb} is missing")
    per_corner = {}
    for corner in CORNERS:
        key = corner.upper()
        per_corner[corner] = time_corner(corner, odb, variables["SDC_FILE"],
                                         variables[f"{key}_LIB_FILES"], variables[f"{key}_RC_RULES"],
                                         work)
    worst = worst_over_corners(per_corner)

    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    for corner, slacks in per_corner.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die_um2:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
