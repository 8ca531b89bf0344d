"""Flow bench on reports with known answers"""

import importlib.util
import os

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_flow)


def read_case(name):
    return (CASES / name).read_text()


# detailed route log and report
def test_route_log_takes_last_count():
    assert logic_flow.parse_route_log(read_case("flow_route_clean.log")) == 0


def test_route_log_with_violations():
    assert logic_flow.parse_route_log(read_case("flow_route_violations.log")) == 3


def test_route_log_unfinished_fails():
    text = read_case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_route_log(text)


def test_route_log_without_count_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_route_report_counts_entries():
    assert logic_flow.parse_route_drc(read_case("flow_route_violations.rpt")) == 3


def test_empty_route_report_is_clean():
    assert logic_flow.parse_route_drc("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_route_drc("violation typ Short\n\tsrcs: net:_041_\n")


# KLayout DRC database
def test_drc_separates_density_rules():
    violations, density = logic_flow.parse_drc_database(read_case("flow_drc.lyrdb"))
    assert violations == 2
    assert density == {"M1.j/k": 1, "M1Fil.h/k": 1}


def test_truncated_drc_database_fails():
    text = read_case("flow_drc.lyrdb")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database(text[: len(text) // 2])


def test_drc_item_of_unknown_rule_fails():
    text = read_case("flow_drc.lyrdb").replace("<category>'M2.b'</category>", "<category>'M9.x'</category>", 1)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database(text)


def test_drc_database_without_items_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database("<report-database><categories/></report-database>")


# STA log
def test_negative_setup_slack():
    assert logic_flow.parse_sta_log(read_case("flow_sta_slow.log")) == (-0.215, 0.1014)


def test_negative_hold_slack():
    assert logic_flow.parse_sta_log(read_case("flow_sta_fast.log")) == (0.1658, -0.0329)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.2150\n", ""),
    ("worst slack min 0.1014", "worst slack min nan"),
    ("worst slack min 0.1014", "worst slack min INF"),
    ("worst slack max -0.2150", "worst slack max -0.2150\nworst slack max 0.3"),
    ("Found 0 partially", "Found 2 partially"),
    (" clkload7/Y\n", " _133_/Y\n"),
    (" clkload7/Y\n", ""),
    ("Found 8 unannotated drivers.", "Found 8 drivers."),
    ("OpenROAD 26Q2", "[ERROR STA-0110] only one of -early and -late can be specified."),
])
def test_garbled_sta_log_fails(old, new):
    text = read_case("flow_sta_slow.log")
    assert old in text
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_sta_log(text.replace(old, new))


# results against their sources
def make_tree(tmp_path):
    root = tmp_path / "project"
    work = tmp_path / "work"
    (root / "rtl").mkdir(parents=True)
    (root / "flow").mkdir()
    (root / "rtl" / "slvs_bist.sv").write_text("module slvs_bist; endmodule\n")
    (root / "rtl" / "slvs_bist_cosim.sv").write_text("module slvs_bist_cosim; endmodule\n")
    (root / "flow" / "slvs_bist.sdc").write_text("set clk_period 1.5625\n")
    base = ("results", "logs", "reports")
    folders = {name: work / name / "ihp-sg13g2" / "slvs_bist" / "base" for name in base}
    outputs = ([folders["results"] / name for name in logic_flow.RESULT_FILES]
               + [folders["logs"] / name for name in logic_flow.LOG_FILES]
               + [folders["reports"] / name for name in logic_flow.REPORT_FILES])
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x\n")
    (folders["results"] / "6_final.spef").write_text('*DESIGN "slvs_bist"\n*D_NET net5 0.002\n')
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    for path in root.rglob("*.*"):
        os.utime(path, (1000, 1000))
    for path in outputs:
        os.utime(path, (2000, 2000))
    return root, work, folders


def test_fresh_results_pass(tmp_path):
    root, work, folders = make_tree(tmp_path)
    assert logic_flow.check_results(root, work)[0] == folders["results"]


def test_stale_result_fails(tmp_path):
    root, work, _ = make_tree(tmp_path)
    os.utime(root / "flow" / "slvs_bist.sdc", (3000, 3000))
    with pytest.raises(logic_flow.FlowError, match="older"):
        logic_flow.check_results(root, work)


def test_cosimulation_wrapper_is_not_a_source(tmp_path):
    root, work, _ = make_tree(tmp_path)
    os.utime(root / "rtl" / "slvs_bist_cosim.sv", (3000, 3000))
    logic_flow.check_results(root, work)


def test_missing_result_fails(tmp_path):
    root, work, folders = make_tree(tmp_path)
    (folders["results"] / "6_final.spef").unlink()
    with pytest.raises(logic_flow.FlowError, match="missing"):
        logic_flow.check_results(root, work)


def test_empty_spef_fails(tmp_path):
    root, work, folders = make_tree(tmp_path)
    (folders["results"] / "6_final.spef").write_text("")
    os.utime(folders["results"] / "6_final.spef", (2000, 2000))
    with pytest.raises(logic_flow.FlowError, match="empty"):
        logic_flow.check_results(root, work)
