import math
import os
import sys
from pathlib import Path

from bairect import measure, stress
from bairect.measure import MeasurementError
from bairect.record import RecordError, read_meta, read_record

RISE_LEVEL = 1.71  # V, start-up row
FINAL_CYCLES = 54
AVERAGE_WIDTH = 1e-6  # s, load-step filter
SLOPE_DELAY = 2e-6  # s after onset


def window(record, meta, prefix="window"):
    return measure.cycle_edges(record.time, meta["frequency"], meta[f"{prefix}_start"], meta[f"{prefix}_stop"])


# BENCHES

def rectifier(record, meta, folder):
    time = record.time
    edges = window(record, meta)
    vout, acp, acn = record["vout"], record["acp"], record["acn"]
    return {
        "rail_offset_mv": measure.rail_offset_mv(time, vout, edges, meta["target_rail"]),
        "efficiency_pct": measure.efficiency_pct(
            time, vout, record["iload"], acp, record["iacp"], acn, record["iacn"], edges),
        "reverse_pct": measure.reverse_pct(
            time, record["iout"], acp, acn, vout, record["gatep"], record["gaten"], meta["gate_on_drop"], edges),
        "quiescent_ua": measure.quiescent_ua(time, record["ivdda"], edges),
        "tank_peak_v": measure.tank_peak_v(time, acp, acn, edges),
        "rail_max_v": measure.rail_max_v(vout, time, meta["judge_start"]),
        "well_margin_mv": measure.well_margin_mv(time, record["wellp"], record["welln"], acp, acn, vout, edges),
        "skip_burst": measure.skip_burst(time, acp, acn, record["iout"], edges),
        "settle_pct": measure.settle_pct(time, record["amp"], edges),
        "drive_v": measure.drive_v(time, record["amp"], edges),
    }


def startup(record, meta, folder):
    time, vout = record.time, record["vout"]
    frequency, onset = meta["frequency"], meta["onset"]
    final = measure.last_cycles(time, frequency, FINAL_CYCLES)

    # The deck writes every node at the strongest field only.
    stressed = {}
    if "stress" in meta.values:
        for line in stress.report(stress.figures(folder, under="xdut")):
            name, _, value = line.partition(" = ")
            if line.startswith("#"):
                print(line, file=sys.stderr)
            else:
                stressed[name] = float(value)
    return stressed | {
        "rise_us": measure.rise_us(time, vout, onset, RISE_LEVEL),
        "final_offset_mv": measure.rail_offset_mv(time, vout, final, meta["target_rail"]),
        "onset_peak_v": measure.onset_peak_v(record["acp"], record["acn"]),
        "rail_max_v": measure.rail_max_v(vout),
        "rail_2us_v": measure.rail_at_v(time, vout, frequency, onset + SLOPE_DELAY),
        "rail_slope_2us_v_per_us": measure.rail_slope_v_per_us(time, vout, frequency, onset + SLOPE_DELAY),
    }


# ACTIVE is held low, so the rail settles at its passive level. The drift is
# the change of the mean rail over the last 54 cycles against the 54 before.
def passive(record, meta, folder):
    time, vout = record.time, record["vout"]
    frequency = meta["frequency"]
    final = measure.last_cycles(time, frequency, FINAL_CYCLES)
    before = measure.cycle_edges(time, frequency, final[0] - FINAL_CYCLES / frequency, final[0])
    rail = measure.window_mean(time, vout, final[0], final[-1])
    return {
        "passive_rail_v": rail,
        "passive_drift_mv": 1000 * (rail - measure.window_mean(time, vout, before[0], before[-1])),
        "passive_tank_peak_v": measure.tank_peak_v(time, record["acp"], record["acn"], final),
        "hold_ua": 1e6 * measure.window_mean(time, record["ihold"], final[0], final[-1]),
    }


def loadstep(record, meta, folder):
    time, vout = record.time, record["vout"]
    down, up = meta["step_down"], meta["step_up"]
    if not down < up:
        raise MeasurementError(f"step_down {down:.6e} s is not before step_up {up:.6e} s")
    after_down = measure.step_excursions(time, vout, down, up, AVERAGE_WIDTH)
    after_up = measure.step_excursions(time, vout, up, time[-1], AVERAGE_WIDTH)
    return {
        "ring_pct": measure.ring_pct([after_down, after_up]),
        "droop_mv": measure.droop_mv(after_up[0]),
    }


def mismatch(record, meta, folder):
    return {"rail_offset_mv": measure.rail_offset_mv(record.time, record["vout"], window(record, meta), meta["target_rail"])}


def line(record, meta, folder):
    low, high = window(record, meta, "line_low"), window(record, meta, "line_high")
    return {
        "line_mv_per_v": measure.line_mv_per_v(
            record.time, record["vout"], low, high, meta["line_low_peak"], meta["line_high_peak"]),
    }


BENCHES = {"rectifier": rectifier, "startup": startup, "passive": passive, "loadstep": loadstep, "mismatch": mismatch,
           "line": line}


# COMMAND LINE

def figures(bench, folder):
    folder = Path(folder)
    record = read_record(folder / "record.txt")
    meta = read_meta(folder / "meta.txt")
    results = {name: float(value) for name, value in BENCHES[bench](record, meta, folder).items()}
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m bairect.post {{{','.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"bairect.post {bench}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Nothing is printed unless every figure of the bench was computed.
    try:
        results = figures(bench, folder)
    except (RecordError, MeasurementError, stress.StressError) as error:
        print(f"bairect.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {round(value, 6) + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
