"""Waveform reader"""

import pytest

from conftest import CASES
from monlvs import MeasurementError, read_waveform
from monlvs.link import DIGITAL


def write(path, text):
    path.write_text(text)
    return path


def test_reads_compact_and_ngspice_layouts():
    compact = read_waveform(CASES / "clean.txt", DIGITAL)
    spaced = read_waveform(CASES / "clean_ngspice.txt", DIGITAL)
    assert len(compact) == len(spaced) > 800
    for name in ("time", *DIGITAL):
        assert compact[name] == pytest.approx(spaced[name], rel=1e-6, abs=1e-9)


def test_optional_column_is_kept_only_when_present():
    assert "pwr" in read_waveform(CASES / "power.txt", DIGITAL, ["pwr"])
    assert "pwr" not in read_waveform(CASES / "clean.txt", DIGITAL, ["pwr"])


def test_comment_lines_are_skipped(tmp_path):
    path = write(tmp_path / "w.txt", "# one\ntime a\n# two\n0 1\n1e-9 2\n")
    wave = read_waveform(path, ["a"])
    assert list(wave["a"]) == [1.0, 2.0]


def test_node_voltage_names_are_bare(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) b\n0 1 3\n1e-9 2 4\n")
    wave = read_waveform(path, ["a", "b"])
    assert list(wave["a"]) == [1.0, 2.0]
    assert list(wave["b"]) == [3.0, 4.0]


def test_node_name_and_its_voltage_twice_is_refused(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) a\n0 1 3\n1e-9 2 4\n")
    with pytest.raises(MeasurementError):
        read_waveform(path, ["a"])


@pytest.mark.parametrize("case, message", [
    ("garbled_field", "'1.2x' is not a number"),
    ("garbled_nan", "'nan' is not a number"),
    ("garbled_column", "missing column(s) err7"),
    ("garbled_truncated", "truncated or garbled row"),
    ("garbled_time", "time does not increase"),
    ("garbled_empty", "too few"),
])
def test_garbled_case_fails(case, message):
    with pytest.raises(MeasurementError) as raised:
        read_waveform(CASES / f"{case}.txt", DIGITAL)
    assert message in str(raised.value)


@pytest.mark.parametrize("text, message", [
    ("time a\n0 1\n\n1e-9 2\n", "0 fields"),
    ("time a\n0 1\n1e-9 inf\n", "not a number"),
    ("time a\n0 1\n1e-9 1_0\n", "not a number"),
    ("time a\n0 1\n1e-9 2 3\n", "3 fields"),
    ("time a a\n0 1 1\n1e-9 2 2\n", "duplicate column"),
    ("0 1\n1e-9 2\n", "no column names"),
    ("time a\n0 1\n0 2\n", "time does not increase"),
    ("time a\n0 1\n", "too few"),
    ("", "no header"),
    ("time b\n0 1\n1e-9 2\n", "missing column(s) a"),
    ("a b\n0 1\n1e-9 2\n", "missing column(s) time"),
])
def test_bad_text_fails(tmp_path, text, message):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(MeasurementError) as raised:
        read_waveform(path, ["a"])
    assert message in str(raised.value)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "w.raw"
    path.write_bytes(b"time a\n0 \xff\n")
    with pytest.raises(MeasurementError, match="cannot be read"):
        read_waveform(path, ["a"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_waveform(tmp_path / "absent.txt", DIGITAL)
