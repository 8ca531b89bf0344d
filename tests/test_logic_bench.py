"""Logic bench parsing and runs with known answers"""

import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)


def read_case(name):
    return (CASES / f"logic_{name}.log").read_text()


# parse the case lines
def test_clean_log_has_no_failure():
    assert logic_bench.parse_cases(read_case("clean")) == {}


def test_two_failing_cases_are_counted():
    failed = logic_bench.parse_cases(read_case("two_failures"))
    print(failed)
    assert sorted(failed) == ["flip_plain", "rxd_high"]
    assert failed["rxd_high"] == "PASS was not low throughout"


@pytest.mark.parametrize("case", ["missing_case", "garbled"])
def test_bad_log_fails(case):
    with pytest.raises(logic_bench.BenchError) as error:
        logic_bench.parse_cases(read_case(case))
    print(error.value)


def test_missing_case_is_named():
    with pytest.raises(logic_bench.BenchError, match="err_count_saturates"):
        logic_bench.parse_cases(read_case("missing_case"))


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_cases("")


def test_log_without_count_fails():
    text = read_case("clean").replace("cases run 19\n", "")
    with pytest.raises(logic_bench.BenchError, match="did not finish"):
        logic_bench.parse_cases(text)


def test_wrong_count_fails():
    text = read_case("clean").replace("cases run 19", "cases run 18")
    with pytest.raises(logic_bench.BenchError, match="18 cases"):
        logic_bench.parse_cases(text)


def test_repeated_case_fails():
    text = read_case("clean") + "case rxd_low pass\n"
    with pytest.raises(logic_bench.BenchError, match="twice|after the count"):
        logic_bench.parse_cases(text)


def test_unknown_case_fails():
    text = read_case("clean").replace("case rxd_low pass", "case rxd_floating pass")
    with pytest.raises(logic_bench.BenchError, match="rxd_floating"):
        logic_bench.parse_cases(text)


def test_fail_without_reason_fails():
    text = read_case("clean").replace("case rxd_low pass", "case rxd_low fail:")
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.parse_cases(text)


# parse the reset test
def test_clean_reset_log():
    assert logic_bench.parse_reset(read_case("reset_clean")) == 0


def test_reset_log_with_three_unknown_outputs():
    assert logic_bench.parse_reset(read_case("reset_three")) == 3


def test_reset_log_with_unknown_count_fails():
    with pytest.raises(logic_bench.BenchError, match="unreadable"):
        logic_bench.parse_reset(read_case("reset_x"))


@pytest.mark.parametrize("text", [
    "",
    "reset unknown_before 10\n",
    "reset unknown_outputs 0\n",
    "reset unknown_before 10\nreset unknown_outputs 11\n",
    "reset unknown_before 10\nreset unknown_outputs 0\nreset unknown_outputs 0\n",
    "reset unknown_before 10\nreset unknown_outputs -1\n",
])
def test_bad_reset_log_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


def test_reset_test_that_starts_known_fails():
    with pytest.raises(logic_bench.BenchError, match="did not start unknown"):
        logic_bench.parse_reset("reset unknown_before 0\nreset unknown_outputs 0\n")


# find initialised variables in the RTL
def test_initial_block_is_found(tmp_path):
    source = tmp_path / "counter.sv"
    source.write_text("module counter;\n    logic [3:0] count;\n    initial count = 0;\nendmodule\n")
    assert logic_bench.initialised_rtl([source]) == ["counter.sv:3"]


def test_initialised_declaration_is_found(tmp_path):
    source = tmp_path / "counter.sv"
    source.write_text("module counter;\n    logic [3:0] count = 4'd0;\nendmodule\n")
    assert logic_bench.initialised_rtl([source]) == ["counter.sv:2"]


def test_project_rtl_is_not_initialised():
    assert logic_bench.initialised_rtl(sorted((ROOT / "rtl").glob("*.sv"))) == []


# run the script
def test_run_prints_two_figures(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    assert (tmp_path / "logic_bench.log").stat().st_size > 0


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_compile_failure_fails(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "slvs_bist.sv").write_text("module slvs_bist (\nendmodule\n")
    monkeypatch.setattr(logic_bench, "RTL", rtl)
    assert logic_bench.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""


def test_crashing_testbench_fails(tmp_path, monkeypatch, capsys):
    testbench = tmp_path / "slvs_bist_tb.sv"
    testbench.write_text("module slvs_bist_tb;\n    initial begin\n"
                         "        $display(\"case generator_prbs7 pass\");\n"
                         "        $fatal(1);\n    end\nendmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", testbench)
    assert logic_bench.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""


def test_timeout_fails(tmp_path, monkeypatch, capsys):
    testbench = tmp_path / "slvs_bist_tb.sv"
    testbench.write_text("module slvs_bist_tb;\n    always #1 ;\nendmodule\n")
    monkeypatch.setattr(logic_bench, "BENCH", testbench)
    monkeypatch.setattr(logic_bench, "RUN_TIMEOUT_S", 2)
    assert logic_bench.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().out == ""
