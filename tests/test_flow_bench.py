import pytest

from arntrack import flow_bench

DRC_REPORT = """violation type: Short
\tsrcs: net:_076_ net:_077_
\tbbox = (33.7400, 50.7600) - (33.8800, 50.9000) on Layer met1
violation type: Short
\tsrcs: net:net33 net:net39
\tbbox = (60.4200, 41.5800) - (60.5600, 41.7200) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_091_ net:_095_
\tbbox = (70.0800, 63.7350) - (70.2200, 63.8650) on Layer met2
"""

ANTENNA_REPORT = """Net: _000_
  Pin:   pending$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
    Layer: met1
      Partial area ratio:    0.66
      Required ratio:    0.50 (Gate area) (VIOLATED)

Net: _001_
  Pin:   _123_/A (sky130_fd_sc_hd__nand2_1)
    Layer: met2
      Partial area ratio:    3.22
      Required ratio:    1.00 (Side area) (VIOLATED)

"""


def sta_log(setup, hold):
    return ("Found 5 unannotated drivers.\n"
            "             0.9010   slack (MET)\n\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n")


def test_reports_with_known_counts():
    assert flow_bench.count_drc(DRC_REPORT) == 3
    assert flow_bench.count_antennas(ANTENNA_REPORT) == 2


def test_empty_reports_are_clean():
    # both tools write an empty report when nothing is wrong
    assert flow_bench.count_drc("") == 0
    assert flow_bench.count_antennas("\n") == 0


def test_slacks_are_read():
    assert flow_bench.worst_slacks(sta_log("10.8242", "0.2633")) == {"setup": 10.8242, "hold": 0.2633}
    assert flow_bench.worst_slacks(sta_log("-0.0150", "-1.2000")) == {"setup": -0.015, "hold": -1.2}


@pytest.mark.parametrize("slow, fast", [((10.8, 0.87), (13.2, 0.26)), ((13.2, 0.26), (10.8, 0.87))])
def test_worst_over_corners_in_either_order(slow, fast):
    per_corner = {"slow": {"setup": slow[0], "hold": slow[1]},
                  "fast": {"setup": fast[0], "hold": fast[1]}}
    assert flow_bench.worst_over_corners(per_corner) == {"setup": 10.8, "hold": 0.26}


def test_negative_slack_wins():
    per_corner = {"slow": {"setup": -0.3, "hold": 0.5}, "fast": {"setup": 2.0, "hold": -0.01}}
    assert flow_bench.worst_over_corners(per_corner) == {"setup": -0.3, "hold": -0.01}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 10.8\n",
    "worst slack max 10.8\nworst slack min INF\n",
    "worst slack max 10.8\nworst slack min 0.3x\n",
    "worst slack max 10.8\nworst slack max 11.0\nworst slack min 0.3\n",
    "[ERROR STA-0357] unknown corner\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slacks(text)


def test_garbled_reports_fail():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.count_drc("detailed_route was interrupted\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.count_antennas("Segmentation fault\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_over_corners({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read_report(tmp_path / "5_route_drc.rpt")


def test_design_size():
    metrics = {"finish__design__instance__count__stdcell": 334,
               "finish__design__instance__count__class:tap_cell": 133,
               "finish__design__die__area": 14400}
    assert flow_bench.design_size(metrics) == (201, 14400.0)
    with pytest.raises(flow_bench.ReportError):
        flow_bench.design_size({"finish__design__die__area": 14400})


def test_missing_rtl_stops_before_the_flow(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError, match="missing"):
        flow_bench.main(["--verilog", str(tmp_path / "trim_search.sv")])
    assert not (tmp_path / "orfs").exists()
