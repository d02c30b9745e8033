import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bairect import stress
from bairect.stress import StressError

ROOT = Path(__file__).resolve().parent.parent

CELLS = """* cells
.subckt inverter IN OUT VDD GND
Xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn OUT IN GND GND sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
.subckt stage PIN VDD GND
Xshift MID PIN GND GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv MID OUT VDD GND inverter
Xres OUT GND GND sky130_fd_pr__res_high_po_0p35 L=10
.ends
"""

DECK = """Stress test deck
.include cells.spice
Vdd vdd 0 1.8
xdut pin vdd 0 stage
.control
tran 1n 10n
.endc
.end
"""


def write_raw(path, columns, points=None, marker=b"Binary:\n", cut=0):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    points = len(data) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = data.tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + marker + (body[:-cut] if cut else body))


def waves(pin, mid, out, vdd=(1.8, 1.8, 1.8, 1.8)):
    return {"time": [0.0, 1e-9, 2e-9, 3e-9], "vdd": vdd, "pin": pin, "xdut.mid": mid, "xdut.out": out}


def folder(tmp_path, columns, **raw):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    write_raw(tmp_path / "stress.raw", columns, **raw)
    return tmp_path


# KNOWN ANSWERS

def test_worst_pairs(tmp_path):
    # mid reaches 2.3 V against ground at 2 ns, out -0.2 V against vdd at 3 ns
    results = stress.figures(folder(tmp_path, waves(
        pin=[0.0, 4.5, 2.0, 0.0], mid=[0.0, 1.0, 2.3, 0.0], out=[1.8, 0.0, 0.0, -0.2])))
    assert results["1v8"][0] == pytest.approx(2.3)
    assert results["1v8"][1] in ("xdut.xinv.xp", "xdut.xinv.xn")
    assert results["5v"] == (pytest.approx(4.5), "xdut.xshift", "gs")


def test_worst_in_both_orders(tmp_path):
    first = stress.figures(folder(tmp_path, waves(
        pin=[0.0, 1.0, 1.0, 0.0], mid=[0.0, 0.5, 0.5, 0.0], out=[0.0, 0.0, 2.1, 0.0])))
    assert first["1v8"][0] == pytest.approx(2.1) and first["1v8"][2] == "ds"
    second = stress.figures(folder(tmp_path, waves(
        pin=[0.0, 1.0, 1.0, 0.0], mid=[0.0, 2.6, 0.5, 0.0], out=[0.0, 0.0, 1.0, 0.0])))
    assert second["1v8"][0] == pytest.approx(2.6) and second["1v8"][2] in ("dg", "gs", "gb")
    assert second["5v"] == (pytest.approx(2.6), "xdut.xshift", "ds")


def test_sign_of_difference(tmp_path):
    # a node below ground counts as much as one above the supply
    results = stress.figures(folder(tmp_path, waves(
        pin=[0.0, 0.0, 0.0, 0.0], mid=[0.0, -0.4, 0.0, 0.0], out=[0.0, 0.0, 0.0, 0.0])))
    assert results["1v8"][0] == pytest.approx(2.2)


def test_window(tmp_path):
    path = folder(tmp_path, waves(pin=[5.0, 1.0, 1.0, 1.0], mid=[0.0, 0.5, 0.5, 0.5], out=[0.0, 0.0, 0.0, 0.0]))
    assert stress.figures(path)["5v"][0] == pytest.approx(5.0)
    assert stress.figures(path, start=1e-9)["5v"][0] == pytest.approx(1.0)


def test_under(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0, 4.5, 2.0, 0.0], mid=[0.0, 1.0, 2.3, 0.0], out=[1.8, 0.0, 0.0, 0.0]))
    assert stress.figures(path, under="xdut")["1v8"][0] == pytest.approx(2.3)
    with pytest.raises(StressError, match="no 5v device found under xdut.xinv"):
        stress.figures(path, under="xdut.xinv")
    with pytest.raises(StressError, match="no 1v8 device found under xdu"):
        stress.figures(path, under="xdu")


def test_command_line(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0, 4.5, 2.0, 0.0], mid=[0.0, 1.0, 2.3, 0.0], out=[1.8, 0.0, 0.0, 0.0]))
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(path))
    result = subprocess.run([sys.executable, "-m", "bairect.stress", "--from", "0", "--under", "xdut"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["stress_1v8_v = 2.300000", "stress_5v_v = 4.500000"]
    assert lines[3] == "# stress_5v_v at xdut.xshift, terminals g and s"


def test_command_line_usage(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path))
    for arguments in (["--from", "soon"], ["--under"], ["one", "two"]):
        result = subprocess.run([sys.executable, "-m", "bairect.stress", *arguments], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 2 and result.stdout == "", arguments


# INPUTS THAT MUST FAIL

def test_missing_node(tmp_path):
    columns = waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4)
    del columns["xdut.out"]
    with pytest.raises(StressError, match="xdut.out is not in the waveforms"):
        stress.figures(folder(tmp_path, columns))


def test_truncated_raw(tmp_path):
    with pytest.raises(StressError, match="truncated"):
        stress.figures(folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4), cut=8))


def test_not_binary(tmp_path):
    with pytest.raises(StressError, match="Binary"):
        stress.figures(folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4), marker=b"Values:\n"))


def test_point_count(tmp_path):
    with pytest.raises(StressError, match="bytes of data"):
        stress.figures(folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4), points=5))


def test_missing_files(tmp_path):
    with pytest.raises(StressError, match="cannot read"):
        stress.figures(tmp_path)


def test_unknown_cell(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4))
    (path / "run.sp").write_text(DECK.replace(" stage", " stages"))
    with pytest.raises(StressError, match="neither defined nor a kit device"):
        stress.figures(path)


def test_no_rated_device(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4))
    (path / "cells.spice").write_text(CELLS.replace("nfet_g5v0d10v5", "nfet_05v0_nvt"))
    with pytest.raises(StressError, match="no 5v device"):
        stress.figures(path)


def test_port_count(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4))
    (path / "run.sp").write_text(DECK.replace("xdut pin vdd 0 stage", "xdut pin vdd stage"))
    with pytest.raises(StressError, match="2 nodes for stage"):
        stress.figures(path)


def test_terminal_count(tmp_path):
    path = folder(tmp_path, waves(pin=[0.0] * 4, mid=[0.0] * 4, out=[0.0] * 4))
    (path / "cells.spice").write_text(CELLS.replace("Xshift MID PIN GND GND", "Xshift MID PIN GND"))
    with pytest.raises(StressError, match="has 3 terminals, not 4"):
        stress.figures(path)
