import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from simulate import CONFIG, PRINTED, ROOT

RECORD = ROOT / "runs" / "crossings.txt"
BUILD = ROOT / "build" / "crossings"
BENCHES = ["ron", "comparator", "amp", "skip", "detector", "divider"]  # each block's shortest bench

# name: process, res and cap, temperature
CROSSINGS = {
    "ss_hot": ("ss", "nom", 85),
    "ff_cold": ("ff", "nom", -40),
    "sf_cold": ("sf", "nom", -40),
    "sf_hot": ("sf", "nom", 85),
    "fs_cold": ("fs", "nom", -40),
    "fs_hot": ("fs", "nom", 85),
    "ss_low_rc": ("ss", "low", -40),
    "ff_high_rc": ("ff", "high", 85),
}
RESCAP = {"nom": "typical", "low": "low", "high": "high"}


# The header that signoff wrote at tt has its corner includes and .temp
# swapped, and everything else is kept as generated.
def swapped(text, process, rc, temp):
    rescap = RESCAP[rc]
    rules = [
        (r"parameters_fet_tt\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_nom\.spice", f"parameters_res_{rc}.spice"),
        (r"parameters_cap_nom\.spice", f"parameters_cap_{rc}.spice"),
        (r"corners/tt\.spice", f"corners/{process}.spice"),
        (r"corners/tt/specialized_cells\.spice", f"corners/{process}/specialized_cells.spice"),
        (r"res_typical__cap_typical", f"res_{rescap}__cap_{rescap}"),
        (r"(?m)^\.temp 27$", f".temp {temp}"),
    ]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text)
        if count == 0:
            raise SystemExit(f"crossings: '{pattern}' is not in the generated header")
    return f"* crossing at {process}, res and cap {rc}, {temp} C\n" + text


# signoff's own ngspice settings (compatibility mode, source path) are kept.
def run(base, crossing):
    process, rc, temp = CROSSINGS[crossing]
    folder = BUILD / crossing / base.parent.name / base.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(base / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(swapped((base / "run.sp").read_text(), process, rc, temp))
    with open(folder / "run.log", "w") as log:
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(BUILD / "tt" / "spice"), PDK="sky130A")
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    failed = status != 0 or re.search(r"(?im)^error|simulation interrupted|timestep too small", text)
    return crossing, base.parent.name, base.name, dict(PRINTED.findall(text)), bool(failed)


def main():
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings, outside CI")
    parser.add_argument("--crossing", default=",".join(CROSSINGS))
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    benches = arguments.bench.split(",")

    # Decks at tt as signoff writes them
    generated = BUILD / "tt"
    subprocess.run(["signoff", "sim", CONFIG, *benches, "--corner", "tt", "--samples", "0", "-j", str(arguments.jobs),
                    "--out", str(generated)], cwd=ROOT, check=False)
    bases = [folder for bench in benches for folder in sorted((generated / "spec" / bench).glob("tt*"))]
    if not bases:
        raise SystemExit("crossings: signoff wrote no deck at tt")

    jobs = [(base, crossing) for crossing in arguments.crossing.split(",") for base in bases]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    lines = ["# Block benches at the corner crossings, written by benches/crossings.py.",
             "# Made by: python3 benches/crossings.py " + " ".join(sys.argv[1:])]
    for crossing, bench, case, values, failed in results:
        shown = ", ".join(f"{name} {value}" for name, value in values.items())
        lines.append(f"{crossing:<11} {bench:<11} {case:<40} {'FAILED ' if failed else ''}{shown}")
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")
    return 1 if any(result[4] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
