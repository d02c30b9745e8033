import shutil
import subprocess
import sys

import numpy as np

from simulate import ROOT, run_folder

sys.path.insert(0, str(ROOT))
from bairect import measure  # noqa: E402
from bairect.record import read_meta, read_record  # noqa: E402

BUILD = ROOT / "build" / "review_dr3"
TREE = BUILD / "tree"
RECORD = ROOT / "runs" / "review_dr3.txt"
AT = {"tank_peak": 4.5, "load_current": 1e-4}


def patch(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise SystemExit(f"review_dr3: '{old}' is not found exactly once in {path}")
    path.write_text(text.replace(old, new))


def main():
    # PATCHED COPY
    # Each switch has its gate tied to its well, and both are held at the
    # higher of its pin and VOUT by an ideal source, so that neither the channel
    # nor a junction can conduct. The selector's own well would droop below the
    # rail and turn the switch on through the gate. The bench holds the rail at
    # 1.8 V so that the sink cannot pull it down.
    shutil.rmtree(BUILD, ignore_errors=True)
    TREE.mkdir(parents=True)
    for name in ["cells", "benches", "bairect", "signoff"]:
        shutil.copytree(ROOT / name, TREE / name)
    core = TREE / "cells" / "bairect_core.spice"
    patch(core, "xswitchp ACP VOUT GATEP WELLP bairect_pswitch",
          "xswitchp ACP VOUT OFFP OFFP bairect_pswitch\nBoffp OFFP GND V = max(V(ACP), V(VOUT))")
    patch(core, "xswitchn ACN VOUT GATEN WELLN bairect_pswitch",
          "xswitchn ACN VOUT OFFN OFFN bairect_pswitch\nBoffn OFFN GND V = max(V(ACN), V(VOUT))")
    patch(TREE / "benches" / "rectifier.sp", "Vload rail loadsense 0\n", "Vload rail loadsense 0\nVrailhold rail 0 1.8\n")

    # RUN
    out = BUILD / "out"
    words = ["signoff", "sim", "signoff/bairect.toml", "rectifier", "-j", "1", "--out", str(out), "--corner", "tt"]
    words += [item for name, value in AT.items() for item in ("--at", f"{name}={value:g}")]
    with open(BUILD / "sim.log", "w") as log:
        subprocess.run(words, cwd=TREE, stdout=log, stderr=subprocess.STDOUT)

    # FIGURES
    # The post stops on the load power, which the held rail supplies, so the
    # charges are taken here with the post's own functions.
    folder = run_folder(out, "rectifier", "tt")
    record, meta = read_record(folder / "record.txt"), read_meta(folder / "meta.txt")
    time, iout, vout = record.time, record["iout"], record["vout"]
    edges = measure.cycle_edges(time, meta["frequency"], meta["window_start"], meta["window_stop"])
    cycles = len(edges) - 1
    start, stop = edges[0], edges[-1]
    reverse = measure.reverse_charge(time, iout, record["acp"], record["acn"], vout, record["gatep"], record["gaten"],
                                     meta["gate_on_drop"], start, stop)
    grid = measure.window_times(time, start, stop)
    backflow = np.maximum(-np.interp(grid, time, iout), 0)
    back = float(np.sum(np.diff(grid) * (backflow[:-1] + backflow[1:]) / 2))
    net = measure.window_mean(time, iout, start, stop) * (stop - start)
    forward = net + reverse
    share = f"{100 * reverse / forward:.4f}" if forward > 0 else "undefined (no forward charge)"

    lines = [
        "# DR3: rectifier at tt, 4.5 V and 0.1 mA, each switch gate and well held at the higher of its pin and VOUT,",
        "# rail held at 1.8 V. The reverse window takes the comparators' own gate nodes, which still switch.",
        "# Made by: python3 benches/review_dr3.py; the run, in a patched copy under build/review_dr3/tree: "
        + " ".join(words).replace(str(ROOT) + "/", ""),
        f"window                  {start * 1e6:.4f} to {stop * 1e6:.4f} us, {cycles} cycles",
        f"rail mean               {measure.window_mean(time, vout, start, stop):.4f} V",
        f"tank peak               {measure.tank_peak_v(time, record['acp'], record['acn'], edges):.4f} V",
        f"reverse charge          {1e12 * reverse / cycles:.4f} pC a cycle",
        f"all charge back in      {1e12 * back / cycles:.4f} pC a cycle",
        f"net charge out          {1e12 * net / cycles:.4f} pC a cycle",
        f"reverse_pct             {share}",
    ]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
