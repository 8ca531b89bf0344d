"""Eye gain of two links on cases with known answers"""

import importlib.util
import os
import re
import subprocess
import sys

import pytest

import make_cases
from conftest import ROOT
from monlvs import read_waveform

UI = make_cases.UI
VDD = make_cases.VDD
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SCRIPT = ROOT / "benches" / "link_pair.py"

spec = importlib.util.spec_from_file_location("link_pair", SCRIPT)
link_pair = importlib.util.module_from_spec(spec)
spec.loader.exec_module(link_pair)

# Each lost bit below inverts an isolated one, which takes two RXD crossings away
LOST_BIT = dict(flips=(make_cases.isolated_one(),), err_count=1, pass_fall=True)


def write_pair(path, plain=None, boosted=None, drop=()):
    """A file of two synthetic links that share their clocks and reset."""
    columns = {}
    end = 0.0
    for prefix, options in ((link_pair.PLAIN, plain), (link_pair.BOOSTED, boosted)):
        single, end = make_cases.build(**(options or {}))
        for name, values in single.items():
            if name in link_pair.SHARED:
                columns.setdefault(name, values)
            else:
                columns[prefix + name] = values
    for name in drop:
        del columns[name]
    names, table = make_cases.render(columns, end)
    make_cases.write_compact(path, names, table)
    return path


def run(path, *options):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    process = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--ui", str(UI), "--vdd", str(VDD), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    output = process.stdout + process.stderr
    print(output)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process.returncode, figures, output


def assert_fails(code, figures, output, reason):
    assert code != 0
    assert figures == {}, "a failed run must print no figure"
    assert "link_pair: FAIL" in output
    assert reason in output


# Known answers

@pytest.mark.parametrize("plain, boosted, plain_eye, boosted_eye", [
    ({}, {}, 1.0, 1.0),
    (dict(rise_shift=-0.10, fall_shift=+0.05), {}, 0.85, 1.0),
    (dict(jitter=make_cases.ramp(-0.10, +0.10)), dict(rise_shift=-0.10, fall_shift=-0.05),
     0.80, 0.95),
    ({}, dict(jitter=make_cases.ramp(+0.10, -0.10)), 1.0, 0.80),
])
def test_eye_gain(tmp_path, plain, boosted, plain_eye, boosted_eye):
    path = write_pair(tmp_path / "pair.txt", plain, boosted)
    code, figures, output = run(path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["bits"] == 163
    assert figures["eye_width_ui_pe0"] == pytest.approx(plain_eye, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(boosted_eye, abs=1e-3)
    assert figures["eye_gain_ui"] == pytest.approx(boosted_eye - plain_eye, abs=1e-3)
    assert "closed" not in output


def test_gain_is_the_difference_of_the_printed_eyes(tmp_path):
    path = write_pair(tmp_path / "pair.txt", dict(rise_shift=-0.10, fall_shift=+0.05),
                      dict(jitter=make_cases.outlier(0, +0.12)))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["eye_gain_ui"] == pytest.approx(
        figures["eye_width_ui"] - figures["eye_width_ui_pe0"], abs=2e-6)

    pair = link_pair.measure_pair(read_waveform(path, *link_pair.columns()), UI, VDD)
    assert pair.eye_gain_ui == pytest.approx(0.88 - 0.85, abs=1e-3)


def test_errors_are_the_boosted_links(tmp_path):
    path = write_pair(tmp_path / "errors.txt", {},
                      dict(err_count=2, flips=make_cases.count_preserving_flips(2)))
    code, figures, _ = run(path)
    assert code == 0
    assert figures["errors"] == 2
    assert figures["eye_width_ui_pe0"] == pytest.approx(1.0, abs=1e-3)


def test_pin_eyes_are_logged(tmp_path):
    path = write_pair(tmp_path / "pair.txt", dict(pins=make_cases.PIN_SETTLED),
                      dict(pins=make_cases.PIN_SETTLED))
    code, figures, output = run(path)
    assert code == 0
    assert "eye at the receiver pins of the link at PE 0" in output
    assert "eye at the receiver pins of the link at the recommended PE" in output
    assert "pin" not in " ".join(figures)


# Closed eyes

def test_lost_bit_closes_the_plain_eye(tmp_path):
    path = write_pair(tmp_path / "pair.txt", LOST_BIT, dict(rise_shift=-0.10, fall_shift=-0.05))
    code, figures, output = run(path)
    assert code == 0
    assert figures["eye_width_ui_pe0"] == 0
    assert figures["eye_width_ui"] == pytest.approx(0.95, abs=1e-3)
    assert figures["eye_gain_ui"] == pytest.approx(0.95, abs=1e-3)
    assert figures["errors"] == 0
    assert "the eye of the link at PE 0 is closed and counts as 0 UI" in output
    assert "81 times against 83 TXD transitions" in output


def test_lost_bit_closes_the_boosted_eye(tmp_path):
    path = write_pair(tmp_path / "pair.txt", dict(rise_shift=-0.10, fall_shift=+0.05), LOST_BIT)
    code, figures, output = run(path)
    assert code == 0
    assert figures["eye_width_ui"] == 0
    assert figures["eye_width_ui_pe0"] == pytest.approx(0.85, abs=1e-3)
    assert figures["eye_gain_ui"] == pytest.approx(-0.85, abs=1e-3)
    assert figures["errors"] == 1
    assert figures["bits"] == 163
    assert "the eye of the link at the recommended PE is closed" in output


@pytest.mark.parametrize("mode", ["flat", "rising_only"])
def test_plain_link_without_its_crossings_is_closed(tmp_path, mode):
    path = write_pair(tmp_path / "pair.txt", dict(rx_mode=mode), {})
    code, figures, output = run(path)
    assert code == 0
    assert figures["eye_width_ui_pe0"] == 0
    assert figures["eye_gain_ui"] == pytest.approx(1.0, abs=1e-3)
    assert "the eye of the link at PE 0 is closed" in output


# Cases that must fail

def test_boosted_link_that_never_crosses_fails(tmp_path):
    path = write_pair(tmp_path / "pair.txt", {}, dict(rx_mode="flat"))
    assert_fails(*run(path), "never crosses vdd/2")


# A one that only reaches 0.7 V crosses vdd/2 at 6/7 of its rising edge and 1/7 into its
# falling edge, so its two crossings lie 5/7 of an edge apart from the others.
RUNT_EYE = 1 - 5 / 7 * make_cases.EDGE / UI


@pytest.mark.parametrize("plain, boosted, errors, boosted_eye", [
    (dict(pass_fall=True, err_count=3, flips=make_cases.count_preserving_flips(3)), {}, 0, 1.0),
    ({}, dict(pass_fall=True, err_count=3, flips=make_cases.count_preserving_flips(3)), 3, 1.0),
    ({}, dict(pass_fall=True, err_count=1, rx_plateau={make_cases.isolated_one(): 0.7}), 1,
     RUNT_EYE),
])
def test_bit_errors_with_every_crossing_are_figures(tmp_path, plain, boosted, errors,
                                                    boosted_eye):
    path = write_pair(tmp_path / "pair.txt", plain, boosted)
    code, figures, output = run(path)
    assert code == 0
    assert figures["errors"] == errors
    assert figures["eye_width_ui_pe0"] == pytest.approx(1.0, abs=1e-3)
    assert figures["eye_width_ui"] == pytest.approx(boosted_eye, abs=1e-5)
    assert "error(s) with every crossing in place" in output
    assert "closed" not in output


def test_other_failure_of_a_link_fails(tmp_path):
    path = write_pair(tmp_path / "pair.txt", dict(pass_fall=True), {})
    assert_fails(*run(path), "the link at PE 0: PASS is low at the end")

    path = write_pair(tmp_path / "midlevel.txt", {}, dict(err_levels={3: 0.6}))
    assert_fails(*run(path), "the link at the recommended PE: err3 is between the logic levels")


def test_short_run_fails(tmp_path):
    path = write_pair(tmp_path / "pair.txt", dict(bits=make_cases.SHORT_BITS),
                      dict(bits=make_cases.SHORT_BITS))
    assert_fails(*run(path), "only 148 bits compared")


def test_short_closed_link_fails(tmp_path):
    lost = dict(LOST_BIT, bits=make_cases.SHORT_BITS)
    path = write_pair(tmp_path / "pair.txt", lost, dict(bits=make_cases.SHORT_BITS))
    assert_fails(*run(path), "the link at PE 0 compared only 148 bits")


@pytest.mark.parametrize("column", ["boosted_err7", "plain_rxd", "clk_rx"])
def test_missing_column_fails(tmp_path, column):
    path = write_pair(tmp_path / "pair.txt", drop=(column,))
    assert_fails(*run(path), f"missing column(s) {column}")


def test_missing_file_fails(tmp_path):
    assert_fails(*run(tmp_path / "absent.txt"), "no such file")


def test_single_link_file_fails():
    assert_fails(*run(ROOT / "tests" / "cases" / "clean.txt"), "missing column(s)")
