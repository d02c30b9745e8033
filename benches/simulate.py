import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bairect import post  # noqa: E402
from bairect.measure import MeasurementError  # noqa: E402
from bairect.record import RecordError  # noqa: E402

CONFIG = "signoff/bairect.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def command(bench, corner, at, out, samples=None):
    out = Path(out)
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    words = ["signoff", "sim", CONFIG, bench, "-j", "1", "--out", str(shown), "--corner", corner]
    if samples is not None:
        words += ["--samples", str(samples)]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return words


def beside(out, suffix):
    return out.parent / (out.name + suffix)


def finished(out):
    timing = beside(out, ".time")
    return timing.exists() and bool(timing.read_text().strip())


# The CPU time is that of signoff and everything it waited for, from /usr/bin/time.
def simulate(bench, corner, at, out, force=False, samples=None):
    out = Path(out)
    if force or not finished(out):
        out.mkdir(parents=True, exist_ok=True)
        with open(beside(out, ".log"), "w") as log:
            subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", str(beside(out, ".time"))]
                           + command(bench, corner, at, out, samples), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return out


def cpu_s(out):
    user, system = (float(word) for word in beside(out, ".time").read_text().split()[-2:])
    return user + system


def run_folder(out, bench, corner):
    folders = sorted((Path(out) / "spec" / bench).glob(f"{corner}*"))
    # signoff also runs the start-up row with READY's load at any --at point
    folders = [folder for folder in folders if "sample" not in folder.name and "ready_load" not in folder.name]
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} run folders of {bench} at {corner} under {out}")
    return folders[0]


# Figures of the post and the deck's own printed lines, or the reason there are none.
def figures(out, bench, corner):
    try:
        folder = run_folder(out, bench, corner)
        values = {name: float(value) for name, value in PRINTED.findall((folder / "run.log").read_text())}
        if bench in post.BENCHES:
            values.update(post.figures(bench, folder))
    except (OSError, ValueError, RecordError, MeasurementError) as error:
        return None, str(error)
    return values, None


# A generated table's condition matches within 1 mV of tank peak and 1% of load current.
def condition_match(peak, load):
    return f"abs(peak - {peak:g}) < 1e-3 && abs(load - {load:g}) < {0.01 * load:g}"
