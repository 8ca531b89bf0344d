"""Open rows of a pending list"""

import pytest

from monlvs.pending import open_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_of_one_configuration(tmp_path):
    path = write(tmp_path, "# open items\n\nmonlvs:spec:pe_boost_db    no deck yet\n"
                           "slvs_tx:spec:tx_vod_drawn   not drawn\nmonlvs:spec:long_1280_gain  no boost\n"
                           "pe_lag_ps                   written with the boost\n")
    assert open_rows(path) == {"pe_boost_db", "long_1280_gain"}
    assert open_rows(path, "slvs_tx") == {"tx_vod_drawn"}


def test_empty_list(tmp_path):
    assert open_rows(write(tmp_path, "# nothing open\n")) == set()


def test_key_without_reason_fails(tmp_path):
    with pytest.raises(ValueError):
        open_rows(write(tmp_path, "monlvs:spec:pe_boost_db\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        open_rows(tmp_path / "pending")


def test_project_list_is_read():
    from conftest import ROOT
    rows = open_rows(ROOT / "signoff" / "pending")
    print(rows)
    assert isinstance(rows, set)
