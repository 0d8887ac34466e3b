import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from arntrack import cell_margins
from arntrack.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def generator():
    spec = importlib.util.spec_from_file_location("gen_cell", ROOT / "scripts" / "gen_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ideal cell: bump 0.2 V, trip at the threshold, write where (vdd + 2 bl) / 3 meets it

@pytest.fixture(scope="module")
def ideal_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    cells = ["ideal_cell vmq=0.8 vmqb=0.7", "ideal_cell vmq=0.75 vmqb=0.95"]
    preamble = [".param vdd=1.8", f".include {CASES / 'ideal_cell.spice'}"]
    deck = folder / "ideal.sp"
    deck.write_text(generator().deck(cells, preamble))
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)],
                         cwd=folder, check=True, capture_output=True, text=True)
    return run.stdout


def test_ideal_cell_n_curve_points(ideal_log):
    found = cell_margins.parse_measures(ideal_log)
    for side in ("q", "qb"):
        for copy in (0, 1):
            assert found[f"{side}_hold"][copy] == pytest.approx(0.2, abs=2e-3)
    assert found["q_trip"][0] == pytest.approx(0.8, abs=3e-3)
    assert found["qb_trip"][0] == pytest.approx(0.7, abs=3e-3)
    assert found["q_trip"][1] == pytest.approx(0.75, abs=3e-3)
    assert found["qb_trip"][1] == pytest.approx(0.95, abs=3e-3)


def test_ideal_cell_margins(ideal_log):
    writes, reads = cell_margins.copy_margins(cell_margins.parse_measures(ideal_log), copies=2)
    assert writes == pytest.approx([0.3, 0.225], abs=6e-3)
    assert reads == pytest.approx([0.5, 0.55], abs=5e-3)


# measures written by hand

def measures(sides):
    """Log lines for copies given as (write bl, q side margin, qb side margin)."""
    lines = []
    for copy, (write, q_side, qb_side) in enumerate(sides):
        lines += [
            f"write_bl_{copy}          =  {write:e}",
            f"q_hold_{copy}            =  6.0e-02",
            f"q_trip_{copy}            =  {0.06 + q_side:e}",
            f"qb_hold_{copy}           =  5.0e-02",
            f"qb_trip_{copy}           =  {0.05 + qb_side:e}",
        ]
    return "\n".join(lines) + "\n"


def test_read_margin_takes_the_smaller_side_either_way():
    found = cell_margins.parse_measures(measures([(0.4, 0.6, 0.5), (0.5, 0.4, 0.7)]))
    writes, reads = cell_margins.copy_margins(found, copies=2)
    assert writes == pytest.approx([0.4, 0.5])
    assert reads == pytest.approx([0.5, 0.4])


@pytest.mark.parametrize("writes", [[0.4, 0.5], [0.5, 0.4]])
def test_figures_are_mean_minus_five_sample_sigma_in_mv(writes):
    figures = cell_margins.figures(writes, [0.7, 0.6])
    spread = math.sqrt(2) * 0.05
    assert figures["write_margin_mv"] == pytest.approx(1e3 * (0.45 - 5 * spread))
    assert figures["read_margin_mv"] == pytest.approx(1e3 * (0.65 - 5 * spread))
    assert figures["write_sigma_mv"] == pytest.approx(1e3 * spread)


def test_missing_copy_raises():
    text = measures([(0.4, 0.6, 0.5), (0.5, 0.4, 0.7)])
    found = cell_margins.parse_measures(text.replace("qb_trip_1", "qb_trap_1"))
    with pytest.raises(MeasureError):
        cell_margins.copy_margins(found, copies=2)
    with pytest.raises(MeasureError):
        cell_margins.copy_margins(cell_margins.parse_measures(text), copies=3)


def test_garbled_or_repeated_measure_raises():
    text = measures([(0.4, 0.6, 0.5)])
    with pytest.raises(MeasureError):
        cell_margins.parse_measures(text.replace("4.000000e-01", "failed"))
    with pytest.raises(MeasureError):
        cell_margins.parse_measures(text + "write_bl_0 = 0.3\n")


def test_trip_below_the_low_point_raises():
    found = cell_margins.parse_measures(measures([(0.4, -0.1, 0.5), (0.5, 0.4, 0.7)]))
    with pytest.raises(MeasureError):
        cell_margins.copy_margins(found, copies=2)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "arntrack.cell_margins"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    sides = [(0.45 + 0.01 * (copy % 3), 0.6, 0.62) for copy in range(cell_margins.COPIES)]
    (tmp_path / "run.log").write_text("Measurements for Transient Analysis\n" + measures(sides))
    run = run_main(tmp_path)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["read_margin_mv"]) == pytest.approx(600.0, abs=0.01)
    assert 400 < float(printed["write_margin_mv"]) < 460


def test_main_without_a_log_fails(tmp_path):
    run = run_main(tmp_path)
    assert run.returncode != 0
    assert "write_margin_mv" not in run.stdout
