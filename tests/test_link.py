"""Link figures on cases with known answers"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from conftest import CASES, ROOT
from monlvs import read_waveform
from monlvs.link import DIGITAL, measure_link

UI = make_cases.UI
VDD = make_cases.VDD
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    process = subprocess.run(
        [sys.executable, "-m", "monlvs.link", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    print(output)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process.returncode, figures, output


def run_case(case, *options, vdd=VDD):
    return run(CASES / f"{case}.txt", "--ui", UI, "--vdd", vdd, *options)


def printed(output, name):
    """Every value printed under name, in order."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


def drop_column(case, name, path):
    """Copy of a case without one column."""
    lines = (CASES / f"{case}.txt").read_text().splitlines()
    column = lines[1].split().index(name)
    kept = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        kept.append(" ".join(fields[:column] + fields[column + 1:]))
    path.write_text("\n".join(kept) + "\n")
    return path


def assert_fails(code, figures, output, reason):
    assert code != 0
    assert figures == {}, "a failed run must print no figure"
    assert "FAIL" in output
    assert reason in output


# Known answers

@pytest.mark.parametrize("case, bits, width", [
    ("clean", 163, 1.0),
    ("clean_ngspice", 163, 1.0),
    ("rise_early_fall_late", 163, 0.85),
    ("fall_early_rise_late", 163, 0.85),
    ("both_early", 163, 0.95),
    ("jitter_ascending", 163, 0.80),
    ("jitter_descending", 163, 0.80),
    ("outlier_first_late", 163, 0.88),
    ("outlier_last_early", 163, 0.93),
    ("phase_wrap", 164, 0.93),
    ("clk_rx_early", 163, 1.0),
])
def test_eye_width(case, bits, width):
    code, figures, _ = run_case(case)
    assert code == 0
    assert figures["bits"] == bits
    assert figures["errors"] == 0
    assert figures["pass"] == 1
    assert figures["eye_width_ui"] == pytest.approx(width, abs=1e-3)
    assert figures["latency_bits"] == 1
    assert "power_mw" not in figures
    assert "rx_swing_mv" not in figures


@pytest.mark.parametrize("case, error_count, mismatches", [
    ("err_count_above", 6, 3),
    ("mismatch_above", 3, 6),
])
def test_errors_are_the_larger_count(case, error_count, mismatches):
    code, figures, _ = run_case(case)
    assert code == 0
    assert figures["errors"] == 6
    assert figures["bits"] == 163

    result = measure_link(read_waveform(CASES / f"{case}.txt", DIGITAL), UI, VDD)
    assert result.error_count == error_count
    assert result.mismatches == mismatches


def test_power():
    code, figures, output = run_case("power", "--power")
    assert code == 0
    assert figures["power_mw"] == pytest.approx(3.4, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=1e-3)


def test_latency_is_taken_from_the_command_line():
    code, figures, _ = run_case("rxd_late", "--latency", "2")
    assert code == 0
    assert figures["errors"] == 0
    assert figures["bits"] == 163

    code, figures, output = run_case("rxd_late", "--latency", "1")
    assert_fails(code, figures, output, "but TXD changes")
    assert "83 mismatch(es)" in output


@pytest.mark.parametrize("case, latency, crossings", [
    ("clean", 1, 83),
    ("rxd_late", 2, 82),
    ("rxd_latency_7", 7, 81),
])
def test_latency_is_found(case, latency, crossings):
    code, figures, output = run_case(case)
    assert code == 0
    assert figures["latency_bits"] == latency
    assert figures["errors"] == 0
    assert figures["bits"] == 163
    assert f"{crossings} rxd crossings against {crossings} TXD transitions" in output


def test_rxd_one_bit_late_is_found():
    """RXD one bit later than the clean case now passes at two bits.

    This case once failed, because the measurement compared at a fixed
    latency of one bit. The latency is searched now, and two bits lies inside
    the range that the checker accepts, so the run passes and says so.
    """
    code, figures, output = run_case("rxd_late")
    assert code == 0
    assert figures["latency_bits"] == 2
    assert figures["errors"] == 0
    assert "mismatches at latencies 0 to 10 over 163 samples: 83 83 0 " in output


@pytest.mark.parametrize("case, setup, hold", [
    ("clean", 1.5625, 1.5625),
    ("setup_smaller", 0.625, 1.25),
    ("hold_smaller", 1.40625, 0.46875),
    ("rise_early_fall_late", 1.40625, 1.25),
    ("phase_wrap", 1.46875, 1.4375),
])
def test_sampling_margins(case, setup, hold):
    code, figures, _ = run_case(case)
    assert code == 0
    assert figures["setup_margin_ns"] == pytest.approx(setup, abs=1e-4)
    assert figures["hold_margin_ns"] == pytest.approx(hold, abs=1e-4)
    assert figures["link_margin_ns"] == pytest.approx(min(setup, hold), abs=1e-4)


@pytest.mark.parametrize("case, swing", [
    ("pins", [210.0, 190.0]),
    ("pins_low_larger", [190.0, 210.0]),
])
def test_pin_levels(case, swing):
    code, figures, output = run_case(case, "--pins")
    assert code == 0
    assert printed(output, "rx_swing_mv") == pytest.approx(swing, abs=1e-3)
    assert printed(output, "tx_cm_pp_mv") == pytest.approx([65.0], abs=1e-3)
    assert figures["errors"] == 0


def test_pin_levels_need_the_option():
    code, figures, _ = run_case("pins")
    assert code == 0
    assert "rx_swing_mv" not in figures and "tx_cm_pp_mv" not in figures


def test_settle_moves_the_window():
    code, figures, _ = run_case("clean", "--settle", "0")
    assert code == 0
    assert figures["bits"] == 171
    assert figures["errors"] == 0


def test_vdd_and_folder_from_the_environment():
    code, figures, output = run(
        "clean.txt", "--ui", UI, env={"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.2"})
    assert code == 0
    assert figures["bits"] == 163
    assert str(CASES / "clean.txt") in output


def test_absolute_path_ignores_the_folder(tmp_path):
    code, figures, _ = run(CASES / "clean.txt", "--ui", UI, "--vdd", VDD,
                           env={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=1e-3)


# Cases that must fail

@pytest.mark.parametrize("case, reason", [
    ("rxd_flat", "rxd never crosses vdd/2"),
    ("rxd_rising_only", "rxd crosses vdd/2 1 times"),
    ("rxd_midlevel", "rxd is between the logic levels at 1 sampling instant"),
    ("pass_midlevel", "pass is between the logic levels"),
    ("err_midlevel", "err3 is between the logic levels"),
    ("pass_low", "PASS is low at the end"),
    ("pass_low_with_errors", "PASS is low at the end, with 3 error(s)"),
    ("reset_held", "rst_n never rises"),
    ("short", "only 148 bits compared"),
    ("garbled_field", "is not a number"),
    ("garbled_column", "missing column(s) err7"),
    ("garbled_truncated", "truncated or garbled row"),
    ("garbled_time", "time does not increase"),
    ("garbled_empty", "too few"),
])
def test_case_fails(case, reason):
    assert_fails(*run_case(case), reason)


@pytest.mark.parametrize("case, latency", [
    ("rxd_latency_8", 8),
    ("rxd_latency_0", 0),
])
def test_latency_outside_the_range_fails(case, latency):
    assert_fails(*run_case(case), f"rxd matches txd best at a latency of {latency} bits")


def test_given_latency_outside_the_range_fails():
    assert_fails(*run_case("rxd_latency_8", "--latency", "8"),
                 "a latency of 8 bits was given")


def test_pin_level_on_a_slow_edge_fails():
    assert_fails(*run_case("pins_slow_edge", "--pins"),
                 "the differential at the receiver pins is not settled half a UI before 21 of 21")


def test_pins_without_their_columns_fail(tmp_path):
    assert_fails(*run_case("clean", "--pins"), "no rxp, rxn, txp, txn column(s)")
    path = drop_column("pins", "rxn", tmp_path / "no_rxn.txt")
    assert_fails(*run(path, "--ui", UI, "--vdd", VDD, "--pins"), "no rxn column(s)")


def test_missing_file_fails(tmp_path):
    assert_fails(*run(tmp_path / "absent.txt", "--ui", UI, "--vdd", VDD), "no such file")


def test_relative_path_is_not_searched_elsewhere(tmp_path):
    assert_fails(*run("clean.txt", "--ui", UI, "--vdd", VDD,
                      env={"SIGNOFF_DIR": str(tmp_path)}), "no such file")


def test_power_without_its_column_fails():
    assert_fails(*run_case("clean", "--power"), "no pwr column")


def test_missing_vdd_fails():
    assert_fails(*run(CASES / "clean.txt", "--ui", UI), "no --vdd and no $SIGNOFF_VDD")


def test_bad_vdd_from_the_environment_fails():
    assert_fails(*run(CASES / "clean.txt", "--ui", UI, env={"SIGNOFF_VDD": "high"}),
                 "is not a positive number")


def test_wrong_ui_fails():
    assert_fails(*run(CASES / "clean.txt", "--ui", 4e-9, "--vdd", VDD), "clk period")


def test_wrong_vdd_fails():
    assert_fails(*run_case("clean", vdd=0.6), "outside a 0.6 V supply")
    assert_fails(*run_case("clean", vdd=2.4), "between the logic levels")


def test_bad_arguments_fail():
    code, figures, _ = run(CASES / "clean.txt", "--vdd", VDD)
    assert code != 0 and figures == {}
    code, figures, _ = run(CASES / "clean.txt", "--ui", "-1", "--vdd", VDD)
    assert code != 0 and figures == {}


def test_negative_power_fails(tmp_path):
    lines = (CASES / "power.txt").read_text().splitlines()
    names = lines[1].split()
    column = names.index("pwr")
    flipped = [lines[0], lines[1]]
    for line in lines[2:]:
        fields = line.split()
        fields[column] = repr(-float(fields[column]))
        flipped.append(" ".join(fields))
    path = tmp_path / "negative.txt"
    path.write_text("\n".join(flipped) + "\n")
    assert_fails(*run(path, "--ui", UI, "--vdd", VDD, "--power"), "not power drawn from VDD")


def test_cases_are_up_to_date(tmp_path):
    make_cases.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    committed = sorted(path.name for path in CASES.glob("*.txt"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_generator_stream_is_prbs7():
    bits = make_cases.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert 63 <= np.count_nonzero(bits[:127]) <= 64


def test_latency_beyond_the_run_fails():
    assert_fails(*run_case("clean", "--latency", "500"), "no clk edge 500 periods")
