import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from simulate import CORNERS, ROOT, command, cpu_s, figures, simulate

RECORD = ROOT / "runs" / "startup_grid.txt"
ONSET_RECORD = ROOT / "runs" / "startup_onset.txt"
BUILD = ROOT / "build" / "startup_grid"

PEAKS = [2.6, 3.5, 4.5]  # V
LOADS = [1e-4, 1e-3, 2e-3]  # A at 1.8 V, as a resistor
ONSET = 5e-6  # s, drive ramp of a tag entering a field, at the specification's start-up condition
ONSET_PEAK, ONSET_LOAD = 2.6, 1e-3
SHOWN = ["rise_us", "final_offset_mv", "rail_max_v", "onset_peak_v", "run_us", "after_ready_us"]


def start(corner, peak, load, ramp, force):
    at = {"tank_peak": peak, "load_current": load}
    name = f"peak{peak:g}_load{load:g}"
    if ramp:
        at["ramp"] = ramp
        name += f"_ramp{ramp:g}"
    out = simulate("startup", corner, at, BUILD / corner / name, force)
    values, error = figures(out, "startup", corner)
    return {"corner": corner, "peak": peak, "load": load, "ramp": ramp, "values": values, "error": error,
            "cpu_s": cpu_s(out), "command": " ".join(command("startup", corner, at, out))}


def verdict(values):
    if values is None:
        return "failed"
    if values.get("after_ready_us", 0) < 10:
        return "no READY"
    return "regulated" if abs(values["final_offset_mv"]) <= 40 else "off"


def main():
    parser = argparse.ArgumentParser(description="Start-up from rest over tank peak and resistive load")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--force", action="store_true", help="simulate again where a run is already in build/")
    parser.add_argument("--onset-only", action="store_true", help="only the starts with the slow drive onset")
    arguments = parser.parse_args()

    corners = arguments.corner.split(",")
    jobs = [] if arguments.onset_only else [(corner, peak, load, 0) for corner in corners for peak in PEAKS for load in LOADS]
    jobs += [(corner, ONSET_PEAK, ONSET_LOAD, ONSET) for corner in corners]
    started = time.time()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: start(*job, arguments.force), jobs))

    lines = ["# Start-up from rest at the typed drive, written by benches/startup_grid.py.",
             "# Made by: python3 benches/startup_grid.py " + " ".join(sys.argv[1:]),
             "# A run stops 10 us after READY with soft start over, or at 40 us. The drive steps on in 10 ns,",
             "# or ramps on over onset_us as a tag entering a field sees it.",
             " ".join(f"{name:>15}" for name in ["corner", "tank_peak", "load_current", "onset_us", "verdict"] + SHOWN
                      + ["cpu_s"])]
    for result in results:
        values = result["values"] or {}
        cells = [f"{values[name]:15.4g}" if name in values else f"{'-':>15}" for name in SHOWN]
        onset_us = 1e6 * (result["ramp"] or 10e-9)
        lines.append(f"{result['corner']:>15} {result['peak']:>15g} {result['load']:>15g} {onset_us:>15g} "
                     f"{verdict(result['values']):>15} "
                     + " ".join(cells) + f" {result['cpu_s']:15.0f}")
    lines.append("")
    lines.append("# Commands and failures")
    for result in results:
        lines.append(f"# {result['command']}")
        if result["error"]:
            lines.append(f"#   failed: {result['error']}")
    record = ONSET_RECORD if arguments.onset_only else RECORD
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(lines) + "\n")

    missed = sum(verdict(result["values"]) != "regulated" for result in results)
    print(f"{len(results) - missed} of {len(results)} starts regulated in {time.time() - started:.0f} s; see {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
