from pathlib import Path

import numpy as np

FREQUENCY = 13.56e6
PERIOD = 1 / FREQUENCY


# TIME AXES

def variable_time(stop, shortest, longest, seed, extra=()):
    """Uneven steps between shortest and longest, like a transient record."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time < stop], np.concatenate(([stop], np.asarray(extra, dtype=float))))
    time = time[(time >= 0) & (time <= stop)]
    keep = np.concatenate(([True], np.diff(time) > 1e-12))
    return time[keep]


def cycle_vertices(phases, stop):
    cycles = np.arange(int(stop / PERIOD) + 1)
    return ((cycles[:, None] + np.asarray(phases)[None, :]) * PERIOD).ravel()


def periodic(time, phases, values):
    return np.interp((time / PERIOD) % 1.0, phases, values)


def triangle(start, stop, peak):
    return [(start, 0.0), ((start + stop) / 2, peak), (stop, 0.0)]


def table(*pieces):
    points = sorted(point for piece in pieces for point in piece)
    phases = [0.0] + [phase for phase, _ in points] + [1.0]
    values = [0.0] + [value for _, value in points] + [0.0]
    return np.array(phases), np.array(values)


# FILES IN THE NGSPICE FORMAT

def write_record(folder, columns):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names) + "\n"]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in data]
    (folder / "record.txt").write_text("".join(lines))


def write_meta(folder, values):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "meta.txt").write_text("".join(f"{key} {value:.6g}\n" for key, value in values.items()))


# RECTIFIER

class Rectifier:
    """Half-wave pin voltages on a resistive tank, with triangular switch pulses."""

    peak = 2.6
    resistance = 700.0
    offset = 0.012
    ripple = 0.005
    load = 2e-3
    forward_charge = 10e-12  # per pulse
    reverse_charge = 0.3e-12
    displacement_charge = 0.5e-12
    quiescent = 55e-6
    well_offsets = (-0.100, -0.060)
    gate_on_drop = 0.5
    judge_start = 3 * PERIOD
    cycles = 60
    window_cycles = 54

    def __init__(self, **changes):
        for name, value in changes.items():
            setattr(self, name, value)
        self.stop = (self.cycles + 0.3) * PERIOD
        self.window_stop = self.stop - 0.1 * PERIOD
        self.window_start = self.window_stop - self.window_cycles * PERIOD

    # P side pulses, the N side is the same half a cycle later
    def current_table(self):
        forward = self.forward_charge / (0.15 * PERIOD / 2)
        reverse = self.reverse_charge / (0.01 * PERIOD / 2)
        displacement = self.displacement_charge / (0.03 * PERIOD / 2)
        pieces = [
            triangle(0.15, 0.30, forward),
            triangle(0.385, 0.395, -reverse),
            triangle(0.42, 0.45, -displacement),
            triangle(0.46, 0.49, displacement),
        ]
        return table(*pieces, *[[(phase + 0.5, value) for phase, value in piece] for piece in pieces])

    def gate_table(self, shift):
        return table([(0.135 + shift, 0.0), (0.14 + shift, 1.0), (0.40 + shift, 1.0), (0.405 + shift, 0.0)])

    def columns(self, seed=1):
        current_phases, current_values = self.current_table()
        gate_p = self.gate_table(0.0)
        gate_n = self.gate_table(0.5)
        vertices = np.concatenate([current_phases, gate_p[0], gate_n[0], [0.25, 0.75]])
        time = variable_time(self.stop, 20e-12, 300e-12, seed, cycle_vertices(vertices, self.stop))

        differential = self.peak * np.sin(2 * np.pi * FREQUENCY * time)
        acp, acn = np.maximum(differential, 0), np.maximum(-differential, 0)
        vout = 1.8 + self.offset + self.ripple * np.sin(4 * np.pi * FREQUENCY * time)
        return {
            "time": time,
            "acp": acp,
            "acn": acn,
            "vout": vout,
            "iacp": acp / self.resistance,
            "iacn": acn / self.resistance,
            "iout": periodic(time, current_phases, current_values),
            "iload": np.full_like(time, self.load),
            "ivdda": self.quiescent + 5e-6 * np.sin(6 * np.pi * FREQUENCY * time),
            "gatep": vout * (1 - periodic(time, *gate_p)),
            "gaten": vout * (1 - periodic(time, *gate_n)),
            "wellp": np.maximum(acp, vout) + self.well_offsets[0],
            "welln": np.maximum(acn, vout) + self.well_offsets[1],
            "amp": 1.2 + 2e-3 * time / self.stop,
        }

    def meta(self):
        return {
            "frequency": FREQUENCY,
            "window_start": self.window_start,
            "window_stop": self.window_stop,
            "target_rail": 1.8,
            "gate_on_drop": self.gate_on_drop,
            "judge_start": self.judge_start,
        }

    def efficiency_pct(self):
        return 100 * (1.8 + self.offset) * self.load / (self.peak**2 / (2 * self.resistance))

    def reverse_pct(self):
        return 100 * self.reverse_charge / self.forward_charge

    def drive_v(self):
        return 1.2 + 1e-3 * (self.window_start + self.window_stop) / self.stop

    def settle_pct(self):
        low, high = (1.2 + 2e-3 * t / self.stop for t in (self.window_start, self.window_stop))
        return 100 * (high - low) / ((high + low) / 2)

    def write(self, folder, seed=1):
        write_record(folder, self.columns(seed))
        write_meta(folder, self.meta())


# LOAD STEP

def damping(ratio, frequency):
    """Decay rate whose successive opposite extremes shrink by ratio."""
    return -np.log(ratio) * 2 * frequency


def ring(time, step, size, ratio, frequency):
    elapsed = np.maximum(time - step, 0)
    return size * np.exp(-damping(ratio, frequency) * elapsed) * np.sin(2 * np.pi * frequency * elapsed)


def sawtooth(time, period, height):
    """Skip ripple: a 5 ns charge pulse, then a linear droop back."""
    rise = 5e-9 / period
    return height * np.interp((time / period) % 1.0, [0.0, rise, 1.0], [0.0, 1.0, 0.0])


class LoadStep:
    step_down = 3e-6
    step_up = 25e-6
    stop = 42e-6
    ring_frequency = 200e3
    down_ratio = 0.30
    up_ratio = 0.15
    size = 0.030
    skip_period = 0.2e-6
    skip_height = 0.020

    def __init__(self, **changes):
        for name, value in changes.items():
            setattr(self, name, value)

    def columns(self, seed=2):
        skips = np.arange(0.0, self.stop, self.skip_period)
        time = variable_time(self.stop, 0.2e-9, 2e-9, seed, np.concatenate([skips, skips + 5e-9]))
        vout = (1.8
                + ring(time, self.step_down, self.size, self.down_ratio, self.ring_frequency)
                + ring(time, self.step_up, -self.size, self.up_ratio, self.ring_frequency)
                + sawtooth(time, self.skip_period, self.skip_height))
        return {"time": time, "vout": vout}

    def meta(self):
        return {
            "frequency": FREQUENCY,
            "window_start": self.stop - 54 * PERIOD,
            "window_stop": self.stop,
            "step_down": self.step_down,
            "step_up": self.step_up,
        }

    def write(self, folder, seed=2):
        write_record(folder, self.columns(seed))
        write_meta(folder, self.meta())
