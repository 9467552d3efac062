# ----------------------------------------------------------------------------
# tests/test_raw.py  raw files that must not be read
# ----------------------------------------------------------------------------

import pathlib

import pytest

from swadec import raw

CASES = pathlib.Path(__file__).parent / "cases"


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="not found"):
        raw.load(str(tmp_path / "absent.raw"))


def test_garbled_raw_file_fails():
    with pytest.raises(raw.RawError):
        raw.load(str(CASES / "garbled.raw"))


def test_text_file_is_not_a_raw_file():
    with pytest.raises(raw.RawError):
        raw.load(str(CASES / "rc_charge.sp"))
