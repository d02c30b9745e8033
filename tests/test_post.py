import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bairect import post
from signals import FREQUENCY, PERIOD, LoadStep, Rectifier, damping, variable_time, write_meta, write_record

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


def run(bench, folder, through_environment=True):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    arguments = [sys.executable, "-m", "bairect.post", bench]
    if through_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
        arguments.append(str(folder))
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


# BENCHES

def test_rectifier(tmp_path):
    rectifier = Rectifier()
    rectifier.write(tmp_path)
    printed = figures(run("rectifier", tmp_path))
    assert printed == pytest.approx({
        "rail_offset_mv": 12.0,
        "efficiency_pct": rectifier.efficiency_pct(),
        "reverse_pct": 3.0,
        "quiescent_ua": 55.0,
        "tank_peak_v": 2.6,
        "rail_max_v": 1.817,
        "well_margin_mv": -100.0,
        "skip_burst": 107,
        "settle_pct": rectifier.settle_pct(),
        "drive_v": rectifier.drive_v(),
    }, rel=2e-4, abs=1e-4)


def test_mismatch(tmp_path):
    Rectifier(offset=-0.025).write(tmp_path)
    assert figures(run("mismatch", tmp_path, through_environment=False)) == pytest.approx({"rail_offset_mv": -25.0},
                                                                                         abs=1e-4)


def test_startup(tmp_path):
    onset, tau, final = 1e-6, 3e-6, 1.812
    stop = 40e-6
    time = variable_time(stop, 0.1e-9, 1e-9, seed=21, extra=[onset] + list(np.arange(0, stop, PERIOD / 4)))
    elapsed = np.maximum(time - onset, 0)
    envelope = np.interp(time, [onset, 2e-6, 3e-6, 4e-6], [0.0, 3.1, 3.1, 2.6])
    differential = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    write_record(tmp_path, {
        "time": time,
        "acp": np.maximum(differential, 0),
        "acn": np.maximum(-differential, 0),
        "vout": final * (1 - np.exp(-elapsed / tau)),
    })
    write_meta(tmp_path, {"frequency": FREQUENCY, "window_start": stop - 54 * PERIOD, "window_stop": stop,
                          "target_rail": 1.8, "onset": onset})

    at = 2e-6
    cycle_mean = final * (1 - tau / PERIOD * (np.exp(-(at - PERIOD) / tau) - np.exp(-at / tau)))
    printed = figures(run("startup", tmp_path))
    assert printed["rise_us"] == pytest.approx(3 * np.log(final / (final - 1.71)), rel=1e-4)  # 8.63 us
    assert printed["final_offset_mv"] == pytest.approx(12.0, abs=0.01)
    assert printed["onset_peak_v"] == pytest.approx(3.1, abs=1e-6)
    assert printed["rail_max_v"] == pytest.approx(final, abs=1e-4)
    assert printed["rail_2us_v"] == pytest.approx(cycle_mean, abs=1e-5)
    assert printed["rail_slope_2us_v_per_us"] == pytest.approx(final / 3 * np.exp(-2 / 3), rel=0.01)


def passive_record(folder, stop=20e-6):
    time = variable_time(stop, 0.1e-9, 1e-9, seed=23, extra=list(np.arange(0, stop, PERIOD / 4)))
    differential = 3.0 * np.sin(2 * np.pi * FREQUENCY * time)
    write_record(folder, {
        "time": time,
        "acp": np.maximum(differential, 0),
        "acn": np.maximum(-differential, 0),
        "vout": 1.5 + 0.1 * (time > stop - 54 * PERIOD) + 0.02 * np.sin(2 * np.pi * FREQUENCY * time),
        "ihold": np.full_like(time, 4e-6),
    })
    write_meta(folder, {"frequency": FREQUENCY})


def test_passive(tmp_path):
    passive_record(tmp_path)
    assert figures(run("passive", tmp_path)) == pytest.approx({
        "passive_rail_v": 1.6, "passive_drift_mv": 100.0, "passive_tank_peak_v": 3.0, "hold_ua": 4.0}, abs=0.01)


def test_passive_without_hold_current_fails(tmp_path):
    passive_record(tmp_path)
    path = tmp_path / "record.txt"
    path.write_text(path.read_text().replace("ihold", "iheld", 1))
    assert_fails(run("passive", tmp_path), "no column 'ihold'")


def test_passive_garbled_record_fails(tmp_path):
    passive_record(tmp_path)
    path = tmp_path / "record.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "Warning: singular matrix\n" + text[len(text) // 2:])
    assert_fails(run("passive", tmp_path), "values|not numeric")


def test_passive_too_short_fails(tmp_path):
    passive_record(tmp_path, stop=100 * PERIOD)
    assert_fails(run("passive", tmp_path), "too short")


def test_drive_without_amplitude_fails(tmp_path):
    rectifier = Rectifier()
    columns = rectifier.columns()
    del columns["amp"]
    write_record(tmp_path, columns)
    write_meta(tmp_path, rectifier.meta())
    assert_fails(run("rectifier", tmp_path), "no column 'amp'")


def test_drive_of_dead_leveler_fails(tmp_path):
    rectifier = Rectifier()
    columns = rectifier.columns()
    columns["amp"] = np.zeros_like(columns["amp"])
    write_record(tmp_path, columns)
    write_meta(tmp_path, rectifier.meta())
    assert_fails(run("rectifier", tmp_path), "amplitude")


def averaged_ring_extreme(size, ratio, frequency, width=1e-6):
    """Largest value of a 1 us trailing average of size * exp(-at) sin(wt), in closed form."""
    pole = -damping(ratio, frequency) + 2j * np.pi * frequency
    t = np.linspace(0, 10e-6, 200001)
    lower = np.where(t > width, np.exp(pole * (t - width)), 1.0)
    return np.max(size * np.imag((np.exp(pole * t) - lower) / (pole * width)))


def test_loadstep(tmp_path):
    case = LoadStep()
    case.write(tmp_path)
    printed = figures(run("loadstep", tmp_path))
    assert printed["ring_pct"] == pytest.approx(30.0, abs=0.05)
    assert printed["droop_mv"] == pytest.approx(1000 * averaged_ring_extreme(case.size, 0.15, 200e3), abs=0.01)


def test_line(tmp_path):
    time = variable_time(20e-6, 0.1e-9, 2e-9, seed=22)
    vout = np.where(time < 10e-6, 1.795, 1.801) + 0.01 * np.sin(2 * np.pi * FREQUENCY * time)
    write_record(tmp_path, {"time": time, "vout": vout})
    write_meta(tmp_path, {
        "frequency": FREQUENCY, "window_start": 19e-6 - 54 * PERIOD, "window_stop": 19e-6,
        "line_low_start": 9e-6 - 54 * PERIOD, "line_low_stop": 9e-6,
        "line_high_start": 19e-6 - 54 * PERIOD, "line_high_stop": 19e-6,
        "line_low_peak": 2.4, "line_high_peak": 4.5,
    })
    assert figures(run("line", tmp_path)) == pytest.approx({"line_mv_per_v": 6 / 2.1}, rel=1e-4)


# FAILURES

def damaged_rectifier(folder, change):
    Rectifier().write(folder)
    path = folder / "record.txt"
    path.write_text(change(path.read_text()))


def test_truncated_record_fails(tmp_path):
    damaged_rectifier(tmp_path, lambda text: text[: text.index("\n", len(text) // 2) + 40])
    assert_fails(run("rectifier", tmp_path), "truncated|values")


def test_record_ending_early_fails(tmp_path):
    damaged_rectifier(tmp_path, lambda text: "".join(text.splitlines(keepends=True)[:20000]))
    assert_fails(run("rectifier", tmp_path), "too short")


def test_garbled_record_fails(tmp_path):
    damaged_rectifier(tmp_path, lambda text: text.replace("e-07", "e-O7", 1))
    assert_fails(run("rectifier", tmp_path), "not numeric")


def test_non_finite_value_fails(tmp_path):
    damaged_rectifier(tmp_path, lambda text: text.replace("e-07", "e+999", 1))
    assert_fails(run("rectifier", tmp_path), "non-finite")


def test_missing_column_fails(tmp_path):
    columns = Rectifier().columns()
    del columns["iload"]
    write_record(tmp_path, columns)
    write_meta(tmp_path, Rectifier().meta())
    assert_fails(run("rectifier", tmp_path), "no column 'iload'")


@pytest.mark.parametrize("key", ["frequency", "window_start", "target_rail", "gate_on_drop"])
def test_missing_meta_key_fails(tmp_path, key):
    rectifier = Rectifier()
    rectifier.write(tmp_path)
    meta = rectifier.meta()
    del meta[key]
    write_meta(tmp_path, meta)
    assert_fails(run("rectifier", tmp_path), f"no '{key}'")


def test_missing_files_fail(tmp_path):
    assert_fails(run("mismatch", tmp_path), "record.txt: cannot read")
    Rectifier().write(tmp_path)
    (tmp_path / "meta.txt").unlink()
    assert_fails(run("mismatch", tmp_path), "meta.txt: cannot read")


def test_window_of_broken_cycles_fails(tmp_path):
    rectifier = Rectifier()
    rectifier.write(tmp_path)
    write_meta(tmp_path, dict(rectifier.meta(), window_start=rectifier.window_start + PERIOD / 2))
    assert_fails(run("rectifier", tmp_path), "not a whole number")


def test_swapped_pin_currents_fail(tmp_path):
    rectifier = Rectifier()
    columns = rectifier.columns()
    columns["iacp"], columns["iacn"] = -columns["iacp"], -columns["iacn"]
    write_record(tmp_path, columns)
    write_meta(tmp_path, rectifier.meta())
    assert_fails(run("rectifier", tmp_path), "sign of iacp, iacn")


def test_steps_out_of_order_fail(tmp_path):
    case = LoadStep()
    case.write(tmp_path)
    write_meta(tmp_path, dict(case.meta(), step_down=case.step_up, step_up=case.step_down))
    assert_fails(run("loadstep", tmp_path), "not before")


def test_usage():
    assert post.main(["nonsense", "/tmp"]) == 2
    assert post.main([]) == 2
