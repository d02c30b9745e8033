import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from simulate import CORNERS, ROOT, command, cpu_s, figures, simulate

RECORD = ROOT / "runs" / "passive_rail.txt"
BUILD = ROOT / "build" / "passive_rail"
MARGIN = 150  # mV above the rising handover level


def corner_result(corner, force):
    passive = simulate("passive", corner, {}, BUILD / corner / "passive", force)
    detector = simulate("detector", corner, {}, BUILD / corner / "detector", force)
    rail, rail_error = figures(passive, "passive", corner)
    handover, handover_error = figures(detector, "detector", corner)
    result = {"corner": corner, "cpu_s": cpu_s(passive), "error": rail_error or handover_error,
              "commands": [" ".join(command("passive", corner, {}, passive)),
                           " ".join(command("detector", corner, {}, detector))]}
    if rail and handover:
        result.update(rail=rail["passive_rail_v"], drift=rail["passive_drift_mv"], hold=rail["hold_ua"],
                      tank=rail["passive_tank_peak_v"], rise=handover["rise_v"])
        result["margin"] = 1000 * (result["rail"] - result["rise"])
    return result


def main():
    parser = argparse.ArgumentParser(description="Passive rail at the start-up drive against the handover level")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--force", action="store_true", help="simulate again where a run is already in build/")
    arguments = parser.parse_args()

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda corner: corner_result(corner, arguments.force), arguments.corner.split(",")))

    lines = ["# Passive rail at the 2.6 V start-up drive and 1.8 kohm with ACTIVE held low, written by",
             "# benches/passive_rail.py. Made by: python3 benches/passive_rail.py " + " ".join(sys.argv[1:]),
             f"# The margin is the passive rail less the detector bench's rise_v, at least {MARGIN} mV.",
             " ".join(f"{name:>12}" for name in ["corner", "rail_v", "drift_mv", "tank_peak_v", "hold_ua", "rise_v",
                                                  "margin_mv", "verdict", "cpu_s"])]
    failed = 0
    for result in results:
        if "margin" in result:
            ok = result["margin"] >= MARGIN
            lines.append(" ".join([f"{result['corner']:>12}", f"{result['rail']:12.4f}", f"{result['drift']:12.2f}",
                                   f"{result['tank']:12.4f}", f"{result['hold']:12.2f}", f"{result['rise']:12.4f}",
                                   f"{result['margin']:12.1f}", f"{'met' if ok else 'missed':>12}",
                                   f"{result['cpu_s']:12.0f}"]))
        else:
            ok = False
            lines.append(f"{result['corner']:>12} failed: {result['error']}")
        failed += not ok
    lines.append("")
    lines += [f"# {text}" for result in results for text in result["commands"]]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
