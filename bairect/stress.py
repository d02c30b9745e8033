import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# rating classes by kit model name; the ratings themselves are the rows' limits
CLASSES = (
    ("1v8", re.compile(r"sky130_fd_pr__\w*_01v8\w*")),
    ("5v", re.compile(r"sky130_fd_pr__\w*g5v0d10v5\w*")),
)
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
TERMINALS = "dgsb"


class StressError(ValueError):
    pass


# NETLIST

def logical_lines(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise StressError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise StressError(f"{path}: not a text file") from None

    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        if in_control:
            in_control = word != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    # Relative includes are the project's cells and fixtures. Absolute ones
    # are the kit's models, which hold no instance of ours.
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                expanded.extend(logical_lines(path.parent / target, seen))
            continue
        expanded.append(line)
    return expanded


def instance_parts(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word.lower())
    if len(positional) < 2:
        raise StressError(f"instance line without nodes and cell: '{line[:80]}'")
    return words[0].lower(), positional[:-1], positional[-1]


def read_netlist(path):
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{path}: .subckt {words[1]} inside .subckt {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current[2]).append(instance_parts(line))
    if current is not None:
        raise StressError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    devices = []

    def expand(instances, prefix, nodes, depth):
        if depth > 20:
            raise StressError(f"subcircuits nest deeper than 20 levels at {prefix}")
        for name, ports, cell in instances:
            path = prefix + name
            mapped = [nodes(port) for port in ports]
            if cell in subcircuits:
                formal, body = subcircuits[cell]
                if len(formal) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nodes for {cell}, which has {len(formal)} ports")
                table = dict(zip(formal, mapped))
                expand(body, path + ".",
                       lambda node, table=table, path=path: table.get(node, node if node in GROUND else f"{path}.{node}"),
                       depth + 1)
            elif cell.startswith(KIT_PREFIX):
                devices.append((path, cell, mapped))
            else:
                raise StressError(f"{path}: cell {cell} is neither defined nor a kit device")

    expand(top, "", lambda node: node, 0)
    return devices


# WAVEFORMS

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"{path}: cannot read ({error.strerror})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no 'Binary:' section (not an ngspice binary raw file)")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise StressError(f"{path}: header is not text") from None

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise StressError(f"{path}: bad variable line '{line.strip()}'")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", "") or count != len(names) or not names or names[0] != "time":
        raise StressError(f"{path}: expected {count} real variables starting with time, found {len(names)}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, the header needs {8 * count * points} (truncated?)")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(values)):
        raise StressError(f"{path}: fewer than 2 points, or a non-finite value")
    if np.any(np.diff(values[:, 0]) < 0):
        raise StressError(f"{path}: time does not increase")

    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match.group(1) if match else name] = values[:, index]
    return waves


# STRESS

def worst_pairs(devices, waves, start=0.0):
    kept = waves["time"] >= start
    if np.count_nonzero(kept) < 2:
        raise StressError(f"fewer than 2 points from {start:.6e} s")
    zero = np.zeros(np.count_nonzero(kept))

    def wave(device, node):
        if node in GROUND:
            return zero
        if node not in waves:
            raise StressError(f"{device}: node {node} is not in the waveforms")
        return waves[node][kept]

    pairs = {}
    results = {name: (-math.inf, None, None) for name, _ in CLASSES}
    for path, cell, nodes in devices:
        rated = [name for name, pattern in CLASSES if pattern.fullmatch(cell)]
        if not rated:
            continue
        if len(nodes) != 4:
            raise StressError(f"{path}: {cell} has {len(nodes)} terminals, not 4")
        name = rated[0]
        for (first, a), (second, b) in itertools.combinations(zip(TERMINALS, nodes), 2):
            if a == b:
                continue
            key = (a, b) if a < b else (b, a)
            if key not in pairs:
                pairs[key] = float(np.max(np.abs(wave(path, a) - wave(path, b))))
            if pairs[key] > results[name][0]:
                results[name] = (pairs[key], path, first + second)
    return results


def figures(folder, start=0.0, under=None, netlist="run.sp", raw="stress.raw"):
    folder = Path(folder)
    devices = flatten(*read_netlist(folder / netlist))
    if under:
        devices = [device for device in devices if device[0].startswith(under.lower() + ".")]
    results = worst_pairs(devices, read_raw(folder / raw), start)
    for name, (value, device, pair) in results.items():
        if device is None:
            raise StressError(f"{folder / netlist}: no {name} device found{f' under {under}' if under else ''}")
    return results


def report(results):
    lines = []
    for name, (value, device, pair) in results.items():
        lines.append(f"stress_{name}_v = {value:.6f}")
    for name, (value, device, pair) in results.items():
        lines.append(f"# stress_{name}_v at {device}, terminals {pair[0]} and {pair[1]}")
    return lines


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python3 -m bairect.stress [--from SECONDS] [--under INSTANCE] [DIR] (or SIGNOFF_DIR)"

    # The settling of a preset start is left out with --from, and a bench's
    # own devices with --under.
    options = {"--from": None, "--under": None}
    while argv[:1] and argv[0] in options:
        if len(argv) < 2:
            print(usage, file=sys.stderr)
            return 2
        options[argv[0]], argv = argv[1], argv[2:]
    try:
        start = float(options["--from"] or 0.0)
    except ValueError:
        start = math.nan
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if len(argv) > 1 or not folder or not math.isfinite(start):
        print(usage, file=sys.stderr)
        return 2
    try:
        results = figures(folder, start, options["--under"])
    except StressError as error:
        print(f"bairect.stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
