import numpy as np

# A window may miss whole cycles by this share of a period, which covers the
# six significant digits that ngspice echoes into meta.txt.
CYCLE_TOLERANCE = 0.01


class MeasurementError(ValueError):
    pass


# CYCLES AND WINDOWS

def cycle_edges(time, frequency, start, stop):
    if frequency <= 0:
        raise MeasurementError(f"frequency {frequency} Hz is not positive")
    period = 1.0 / frequency
    cycles = (stop - start) / period
    count = round(cycles)
    if count < 1 or abs(cycles - count) > CYCLE_TOLERANCE:
        raise MeasurementError(f"window {start:.6e} to {stop:.6e} s holds {cycles:.4f} cycles, not a whole number")

    edges = stop - period * np.arange(count, -1, -1)
    check_span(time, edges[0], edges[-1], period)
    return edges


def last_cycles(time, frequency, count):
    return cycle_edges(time, frequency, time[-1] - count / frequency, time[-1])


def check_span(time, start, stop, period=0.0):
    slack = CYCLE_TOLERANCE * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"record spans {time[0]:.6e} to {time[-1]:.6e} s, too short for {start:.6e} to {stop:.6e} s")


def window_times(time, start, stop):
    inside = (time > start) & (time < stop)
    return np.concatenate(([start], time[inside], [stop]))


def zero_crossings(time, values):
    before, after = values[:-1], values[1:]
    index = np.nonzero(before * after < 0)[0]
    return time[index] - before[index] * (time[index + 1] - time[index]) / (after[index] - before[index])


# INTEGRALS OF THE PIECEWISE-LINEAR RECORD

# Outside the record the end values are held, as np.interp does, because a
# window may overrun the record by the cycle tolerance.
def integral_at(time, values, at):
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    inside = np.clip(at, time[0], time[-1])
    segment = np.clip(np.searchsorted(time, inside, side="right") - 1, 0, len(time) - 2)
    value = np.interp(at, time, values)
    return area[segment] + (inside - time[segment]) * (values[segment] + value) / 2 + (at - inside) * value


def window_mean(time, values, start, stop):
    area = integral_at(time, values, np.array([start, stop]))
    return (area[1] - area[0]) / (stop - start)


def cycle_means(time, values, edges):
    return np.diff(integral_at(time, values, edges)) / np.diff(edges)


def cycle_maxima(time, values, edges):
    return np.array([np.interp(window_times(time, a, b), time, values).max() for a, b in zip(edges[:-1], edges[1:])])


def moving_average(time, values, width, at):
    check_span(time, np.min(at) - width, np.max(at))
    return (integral_at(time, values, at) - integral_at(time, values, at - width)) / width


# WORST CASES

def farthest(values, target):
    deviation = np.asarray(values) - target
    return deviation[np.argmax(np.abs(deviation))]


# RAIL

def rail_offset_mv(time, vout, edges, target):
    return 1000 * farthest(cycle_means(time, vout, edges), target)


# A preset run starts with every control node at 0 V, so its rail is judged
# only from the end of the load ramp (start), as every other figure is.
def rail_max_v(vout, time=None, start=None):
    if start is None:
        return float(np.max(vout))
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"judge start {start:.6e} s lies outside the record, {time[0]:.6e} to {time[-1]:.6e} s")
    return float(max(np.max(vout[time >= start]), np.interp(start, time, vout)))


def quiescent_ua(time, ivdda, edges):
    current = window_mean(time, ivdda, edges[0], edges[-1])
    if current <= 0:
        raise MeasurementError(f"mean VDDA current {current:.4e} A is not positive (sign of ivdda?)")
    return 1e6 * current


# POWER

def load_power_w(time, vout, iload, edges):
    return window_mean(time, vout * iload, edges[0], edges[-1])


def input_power_w(time, acp, iacp, acn, iacn, edges):
    return window_mean(time, acp * iacp + acn * iacn, edges[0], edges[-1])


# Power into the pins and power out to the load are both positive in any
# rectifier, so a negative one is a swapped current sign and fails here.
def efficiency_pct(time, vout, iload, acp, iacp, acn, iacn, edges):
    output = load_power_w(time, vout, iload, edges)
    supplied = input_power_w(time, acp, iacp, acn, iacn, edges)
    if supplied <= 0:
        raise MeasurementError(f"power into the tank pins {supplied:.4e} W is not positive (sign of iacp, iacn?)")
    if output <= 0:
        raise MeasurementError(f"load power {output:.4e} W is not positive (sign of iload?)")
    if output > supplied:
        raise MeasurementError(f"load power {output:.4e} W exceeds input power {supplied:.4e} W")
    return 100 * output / supplied


# REVERSE CHARGE

# The crossings of the reverse condition and of iout are added to the time
# axis, so each segment lies wholly inside or outside the condition and the
# clipped current stays piecewise linear.
def reverse_charge(time, iout, acp, acn, vout, gatep, gaten, gate_on_drop, start, stop):
    levels = [iout, acp - vout, acn - vout, gatep - vout + gate_on_drop, gaten - vout + gate_on_drop]
    crossings = np.concatenate([zero_crossings(time, level) for level in levels])
    grid = np.union1d(window_times(time, start, stop), crossings[(crossings > start) & (crossings < stop)])

    def middle(values):
        samples = np.interp(grid, time, values)
        return (samples[:-1] + samples[1:]) / 2

    backflow = np.maximum(-np.interp(grid, time, iout), 0)
    charge = np.diff(grid) * (backflow[:-1] + backflow[1:]) / 2
    pins_below = (middle(acp) < middle(vout)) & (middle(acn) < middle(vout))
    gate_on = (middle(gatep) < middle(vout) - gate_on_drop) | (middle(gaten) < middle(vout) - gate_on_drop)
    return float(np.sum(charge[pins_below & gate_on]))


def reverse_pct(time, iout, acp, acn, vout, gatep, gaten, gate_on_drop, edges):
    start, stop = edges[0], edges[-1]
    reverse = reverse_charge(time, iout, acp, acn, vout, gatep, gaten, gate_on_drop, start, stop)
    net = window_mean(time, iout, start, stop) * (stop - start)
    forward = net + reverse
    if forward <= 0:
        raise MeasurementError(f"forward charge {forward:.4e} C is not positive (sign of iout?)")
    return 100 * reverse / forward


# TANK AND WELLS

def tank_peak_v(time, acp, acn, edges):
    return float(np.mean(cycle_maxima(time, np.abs(acp - acn), edges)))


def well_margin_mv(time, wellp, welln, acp, acn, vout, edges):
    grid = window_times(time, edges[0], edges[-1])

    def at(values):
        return np.interp(grid, time, values)

    margin_p = at(wellp) - np.maximum(at(acp), at(vout))
    margin_n = at(welln) - np.maximum(at(acn), at(vout))
    return 1000 * min(margin_p.min(), margin_n.min())


# SKIP BURSTS

# A half cycle runs between two zero crossings of the tank voltage. It
# conducts when the net charge into the rail in it exceeds PULSE_CHARGE, a
# tenth of the shortest-pulse limit. A gate that dips below the rail without
# turning its switch on carries no charge and does not count, and the pins'
# displacement charge through the switch drains nets out over the half cycle.
# Only whole half cycles inside the window count.
HALF_SPAN = (0.35, 0.65)  # shortest and longest half cycle, in periods
PULSE_CHARGE = 5e-12  # C


def conducting_halves(time, acp, acn, iout, edges):
    start, stop = edges[0], edges[-1]
    period = (stop - start) / (len(edges) - 1)
    grid = window_times(time, start, stop)
    tank = np.interp(grid, time, acp - acn)
    crossings = zero_crossings(grid, tank)
    if len(crossings) < 3:
        raise MeasurementError(f"{len(crossings)} tank zero crossings in the window, too few for half cycles")

    spans = np.diff(crossings) / period
    if spans.min() < HALF_SPAN[0] or spans.max() > HALF_SPAN[1]:
        raise MeasurementError(f"half cycles of {spans.min():.3f} to {spans.max():.3f} periods in the window")

    charge = np.diff(integral_at(time, iout, crossings))
    return charge > PULSE_CHARGE


def longest_run(flags):
    longest = current = 0
    for flag in flags:
        current = current + 1 if flag else 0
        longest = max(longest, current)
    return longest


def skip_burst(time, acp, acn, iout, edges):
    return longest_run(conducting_halves(time, acp, acn, iout, edges))


def drive_v(time, amp, edges):
    mean = window_mean(time, amp, edges[0], edges[-1])
    if mean <= 0:
        raise MeasurementError(f"mean leveler amplitude {mean:.4e} V is not positive")
    return float(mean)


def settle_pct(time, amp, edges):
    samples = np.interp(window_times(time, edges[0], edges[-1]), time, amp)
    mean = window_mean(time, amp, edges[0], edges[-1])
    if mean <= 0:
        raise MeasurementError(f"mean leveler amplitude {mean:.4e} V is not positive")
    return 100 * (samples.max() - samples.min()) / mean


# START-UP

# A uic run stores its first point a few ps after zero, so onset may precede
# the record by up to START_GAP.
START_GAP = 1e-9


def rise_us(time, vout, onset, level):
    if not time[0] - START_GAP <= onset <= time[-1]:
        raise MeasurementError(f"onset {onset:.6e} s lies outside the record, {time[0]:.6e} to {time[-1]:.6e} s")
    grid = window_times(time, onset, time[-1])
    rail = np.interp(grid, time, vout)
    if rail[0] >= level:
        raise MeasurementError(f"rail is already {rail[0]:.4f} V at onset, above {level} V")
    if not np.any(rail >= level):
        raise MeasurementError(f"rail never reaches {level} V (highest {rail.max():.4f} V after onset)")

    k = int(np.argmax(rail >= level))
    crossing = grid[k - 1] + (level - rail[k - 1]) * (grid[k] - grid[k - 1]) / (rail[k] - rail[k - 1])
    return 1e6 * (crossing - onset)


def onset_peak_v(acp, acn):
    return float(np.max(np.abs(acp - acn)))


def cycle_ending(time, frequency, stop, before=0, after=0):
    period = 1.0 / frequency
    edges = stop + period * np.arange(-before - 1, after + 1)
    check_span(time, edges[0], edges[-1], period)
    return edges


def rail_at_v(time, vout, frequency, at):
    return float(cycle_means(time, vout, cycle_ending(time, frequency, at))[0])


# Least-squares slope over 14 cycle averages centred on the instant, about
# 1 us, so that one skipped or doubled pulse cannot flip its sign.
def rail_slope_v_per_us(time, vout, frequency, at, cycles=14):
    edges = cycle_ending(time, frequency, at, before=cycles // 2 - 1, after=cycles // 2)
    centres = (edges[:-1] + edges[1:]) / 2
    slope = np.polyfit(centres - at, cycle_means(time, vout, edges), 1)[0]
    return 1e-6 * slope


# LOAD STEP

def step_excursions(time, vout, step, end, width=1e-6):
    check_span(time, step, end)
    points = max(int(np.ceil(500 * (end - step) / width)), 2) + 1  # 2 ns apart for 1 us
    deviation = moving_average(time, vout, width, np.linspace(step, end, points))
    deviation = deviation - deviation[0]

    first = int(np.argmax(np.abs(deviation)))
    if deviation[first] == 0:
        raise MeasurementError(f"no rail excursion after the step at {step:.6e} s")
    rebound = max(float(np.max(-np.sign(deviation[first]) * deviation[first:])), 0.0)
    return float(deviation[first]), rebound


def ring_pct(excursions):
    return max(100 * rebound / abs(first) for first, rebound in excursions)


def droop_mv(first_excursion):
    return -1000 * first_excursion


# LINE

def line_mv_per_v(time, vout, low_edges, high_edges, low_peak, high_peak):
    if high_peak == low_peak:
        raise MeasurementError("line windows have the same tank peak")
    low = window_mean(time, vout, low_edges[0], low_edges[-1])
    high = window_mean(time, vout, high_edges[0], high_edges[-1])
    return 1000 * (high - low) / (high_peak - low_peak)
