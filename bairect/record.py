import math
import re
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


class Record:
    def __init__(self, columns, source="record"):
        self.columns = columns
        self.source = source

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            saved = " ".join(self.columns)
            raise RecordError(f"{self.source}: no column '{name}' (saved: {saved})")
        return self.columns[name]


class Meta:
    def __init__(self, values, source="meta"):
        self.values = values
        self.source = source

    def __getitem__(self, key):
        if key not in self.values:
            raise RecordError(f"{self.source}: no '{key}' line")
        return self.values[key]


# ngspice names a saved node v(acp) unless the deck renames it with let
def column_name(word):
    match = re.fullmatch(r"v\((\w+)\)", word)
    return match.group(1) if match else word


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text file") from None


def read_record(path):
    path = Path(path)
    text = read_text(path)

    # HEADER
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise RecordError(f"{path}: empty, or no header line")
    names = [column_name(word) for word in lines[0].lower().split()]
    if names[0] != "time":
        raise RecordError(f"{path}: first column is '{names[0]}', not 'time'")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column names in '{lines[0].strip()}'")

    # ROWS
    # ngspice ends every row with a newline, so a missing one means the run was cut off.
    if not text.endswith("\n"):
        raise RecordError(f"{path}: last line {len(lines)} is incomplete (record truncated)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise RecordError(f"{path}: line {number} has {len(words)} values, the header names {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: '{line.strip()[:80]}'") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}: line {number} holds a non-finite value: '{line.strip()[:80]}'")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows, dtype=float)

    # TIME AXIS
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise RecordError(f"{path}: time does not increase at line {first + 3} ({data[first + 1, 0]:.9e} s)")

    return Record({name: data[:, index] for index, name in enumerate(names)}, source=str(path))


def read_meta(path):
    path = Path(path)
    text = read_text(path)

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}: line {number} is not 'key value': '{line.strip()[:80]}'")
        key, word = words
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{path}: line {number}, '{key}' is not a number: '{word}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number}, '{key}' is not finite")
        if key in values:
            raise RecordError(f"{path}: '{key}' is given twice")
        values[key] = value
    return Meta(values, source=str(path))
