from pathlib import Path

import numpy as np
import pytest

from bairect.record import RecordError, read_meta, read_record

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = " time vout\n 0.0e+00 1.8e+00 \n 1.0e-09 1.9e+00 \n 3.0e-09 1.7e+00 \n"


# READING

def test_ngspice_format():
    record = read_record(CASES / "ngspice_format.txt")
    assert list(record.columns) == ["time", "acp", "acn", "iacp", "iacn"]
    assert record.time[-1] == 4e-11
    assert record["acp"][1] == pytest.approx(2.000852)
    assert record["iacn"][3] == pytest.approx(-6.81598623e-06)


def test_ngspice_meta():
    meta = read_meta(CASES / "ngspice_meta.txt")
    assert meta["frequency"] == 13.56e6
    assert meta["window_start"] == 2.60177e-05
    assert meta["window_stop"] == 3e-05


def test_good_record(tmp_path):
    record = read_record(write(tmp_path, GOOD))
    assert np.array_equal(record["vout"], [1.8, 1.9, 1.7])


# FAILURES

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "record.txt")


def test_garbled_case():
    with pytest.raises(RecordError, match="line 4 is not numeric"):
        read_record(CASES / "garbled_record.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time vout\n", "0 data rows"),
    (" time vout\n 0.0 1.8 \n", "1 data rows"),
    (" vout time\n 0.0 1.8 \n 1.0 1.8 \n", "not 'time'"),
    (" time vout vout\n 0.0 1.8 1.8 \n 1.0 1.8 1.8 \n", "repeated"),
    (GOOD[:-5], "truncated"),
    (GOOD + " 4.0e-09 \n", "line 5 has 1 values"),
    (GOOD + " 4.0e-09 1.8 2.0 \n", "line 5 has 3 values"),
    (GOOD + " 4.0e-09 1.8e+0x \n", "not numeric"),
    (GOOD + " 4.0e-09 nan \n", "non-finite"),
    (GOOD + " 4.0e-09 inf \n", "non-finite"),
    (GOOD + " 3.0e-09 1.8 \n", "does not increase at line 5"),
    (GOOD + " 2.0e-09 1.8 \n", "does not increase at line 5"),
])
def test_bad_record(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_record(write(tmp_path, text))


def test_binary_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(RecordError):
        read_record(path)


def test_missing_column(tmp_path):
    record = read_record(write(tmp_path, GOOD))
    with pytest.raises(RecordError, match="no column 'iload'"):
        record["iload"]


@pytest.mark.parametrize("text, message", [
    ("frequency\n", "not 'key value'"),
    ("frequency 13.56e6 1\n", "not 'key value'"),
    ("frequency 13.56MHz\n", "not a number"),
    ("frequency nan\n", "not finite"),
    ("frequency 1\nfrequency 2\n", "twice"),
])
def test_bad_meta(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_meta(write(tmp_path, text, "meta.txt"))


def test_missing_meta_key(tmp_path):
    meta = read_meta(write(tmp_path, "frequency 13.56e6\n\n", "meta.txt"))
    with pytest.raises(RecordError, match="no 'window_stop'"):
        meta["window_stop"]
