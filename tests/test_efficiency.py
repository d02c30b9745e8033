import subprocess
from pathlib import Path

import numpy as np
import pytest

from bairect import measure
from bairect.measure import MeasurementError
from bairect.record import RecordError, read_meta, read_record
from signals import FREQUENCY, PERIOD, variable_time, write_record

AMPLITUDE = 2.6  # V, differential peak
RESISTANCE = 1000.0
COMMON = 1.3  # V
LOAD = 0.75e-3  # A at 1.8 V


def resistor_record(folder):
    """A resistor between the tank pins, driven by a differential sine on a common-mode level."""
    time = variable_time(60 * PERIOD, 20e-12, 400e-12, seed=11)
    differential = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    write_record(folder, {
        "time": time,
        "acp": COMMON + differential / 2,
        "acn": COMMON - differential / 2,
        "iacp": differential / RESISTANCE,
        "iacn": -differential / RESISTANCE,
        "vout": np.full_like(time, 1.8),
        "iload": np.full_like(time, LOAD),
    })
    return folder / "record.txt"


def efficiency(record, signs=(1, 1, 1)):
    time = record.time
    edges = measure.cycle_edges(time, FREQUENCY, time[-1] - 54 * PERIOD, time[-1])
    return measure.efficiency_pct(time, record["vout"], signs[2] * record["iload"],
                                  record["acp"], signs[0] * record["iacp"], record["acn"], signs[1] * record["iacn"],
                                  edges)


# KNOWN POWER

def test_resistor_fed_by_sine(tmp_path):
    record = read_record(resistor_record(tmp_path))
    time = record.time
    edges = measure.cycle_edges(time, FREQUENCY, time[-1] - 54 * PERIOD, time[-1])
    supplied = measure.input_power_w(time, record["acp"], record["iacp"], record["acn"], record["iacn"], edges)
    assert supplied == pytest.approx(AMPLITUDE**2 / (2 * RESISTANCE), rel=2e-4)  # 3.38 mW
    assert measure.load_power_w(time, record["vout"], record["iload"], edges) == pytest.approx(1.35e-3, rel=1e-9)
    assert efficiency(record) == pytest.approx(100 * 1.35e-3 / 3.38e-3, rel=2e-4)  # 39.94%


# SWAPPED SIGNS

# A swapped current sign is reported as an error, never as a figure, because
# any rectifier takes power in at its pins and gives it out to its load.
@pytest.mark.parametrize("signs", [(-1, -1, 1), (1, 1, -1), (-1, -1, -1), (1, -1, 1), (-1, 1, 1)])
def test_swapped_current_signs(tmp_path, signs):
    record = read_record(resistor_record(tmp_path))
    with pytest.raises(MeasurementError, match="not positive|exceeds"):
        efficiency(record, signs)


# DAMAGED RECORDS

def test_truncated_record(tmp_path):
    path = resistor_record(tmp_path)
    text = path.read_text()

    lines = text.splitlines(keepends=True)
    whole = "".join(lines[: len(lines) * 2 // 3])

    path.write_text(whole + lines[-1][:40])
    with pytest.raises(RecordError, match="truncated"):
        read_record(path)

    path.write_text(whole)
    with pytest.raises(MeasurementError, match="too short"):
        efficiency(read_record(path))


@pytest.mark.parametrize("damage", [
    lambda line: line.replace("e-", "e*", 1),
    lambda line: line[:20] + "\x00\x00\x00" + line[23:],
    lambda line: line.replace("e", "", 1),
    lambda line: "*** error: timestep too small\n",
])
def test_garbled_record(tmp_path, damage):
    path = resistor_record(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = damage(lines[middle])
    path.write_text("".join(lines))
    with pytest.raises(RecordError, match=f"line {middle + 1} "):
        read_record(path)


# SIMULATOR RECORD

def test_resistor_simulated_by_ngspice(tmp_path):
    deck = Path(__file__).parent / "cases" / "resistor.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    record = read_record(tmp_path / "record.txt")
    meta = read_meta(tmp_path / "meta.txt")
    time = record.time
    assert np.ptp(np.diff(time)) > 1e-10  # the simulator's own uneven step
    edges = measure.cycle_edges(time, meta["frequency"], meta["window_start"], meta["window_stop"])
    supplied = measure.input_power_w(time, record["acp"], record["iacp"], record["acn"], record["iacn"], edges)
    assert supplied == pytest.approx(3.38e-3, rel=1e-4)
    assert measure.load_power_w(time, record["vout"], record["iload"], edges) == pytest.approx(1.36807e-3, rel=1e-4)
    assert efficiency(record) == pytest.approx(100 * 1.36807 / 3.38, rel=1e-4)  # 40.48%
    assert measure.rail_offset_mv(time, record["vout"], edges, meta["target_rail"]) == pytest.approx(12.0, abs=1e-3)
