import numpy as np
import pytest

from bairect import measure
from bairect.measure import MeasurementError
from signals import FREQUENCY, PERIOD, LoadStep, Rectifier, variable_time


def edges_of(time, cycles=54, stop=None):
    stop = time[-1] if stop is None else stop
    return measure.cycle_edges(time, FREQUENCY, stop - cycles * PERIOD, stop)


# CYCLES

def test_edges_count_from_the_end():
    time = np.linspace(0, 60.5 * PERIOD, 1001)
    edges = measure.cycle_edges(time, FREQUENCY, 3.2 * PERIOD, 57.2 * PERIOD)
    assert len(edges) == 55
    assert edges[-1] == 57.2 * PERIOD
    assert np.allclose(np.diff(edges), PERIOD)


@pytest.mark.parametrize("cycles", [53.5, 54.02, 53.98, 0.4])
def test_window_not_whole_cycles(cycles):
    time = np.linspace(0, 60 * PERIOD, 1001)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure.cycle_edges(time, FREQUENCY, 60 * PERIOD - cycles * PERIOD, 60 * PERIOD)


@pytest.mark.parametrize("start, stop", [(-PERIOD, 53 * PERIOD), (6 * PERIOD, 60 * PERIOD), (10 * PERIOD, 64 * PERIOD)])
def test_record_too_short(start, stop):
    time = np.linspace(0, 59.5 * PERIOD, 1001)
    with pytest.raises(MeasurementError, match="too short"):
        measure.cycle_edges(time, FREQUENCY, start, stop)


def test_integral_of_piecewise_linear():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, -2.0])
    areas = measure.integral_at(time, values, np.array([0.0, 0.5, 1.0, 2.0, 3.5, 4.0, 5.0]))
    assert areas == pytest.approx([0.0, 0.25, 1.0, 3.0, 5.5, 5.0, 3.0])


# VARIABLE TIME STEP

def triangle_wave(seed):
    """Rail between 1.75 and 1.89 V, sampled 50 times more densely on its rising half."""
    stop = 60 * PERIOD
    vertices = np.arange(0, 121) * PERIOD / 2
    rising = variable_time(stop, 0.05e-9, 0.1e-9, seed)
    falling = variable_time(stop, 2.5e-9, 5e-9, seed + 1)
    phase = lambda t: (t / PERIOD) % 1.0
    time = np.union1d(np.concatenate([rising[phase(rising) < 0.5], falling[phase(falling) >= 0.5]]), vertices)
    vout = np.interp(phase(time), [0.0, 0.5, 1.0], [1.75, 1.89, 1.75])
    return time, vout


def test_variable_step_does_not_bias_means():
    time, vout = triangle_wave(seed=3)
    edges = edges_of(time)
    assert 1000 * (np.mean(vout) - 1.8) > 15  # what a plain sample mean would report
    assert measure.rail_offset_mv(time, vout, edges, 1.8) == pytest.approx(20.0, abs=1e-6)
    assert measure.quiescent_ua(time, (vout - 1.75) * 1e-3, edges) == pytest.approx(70.0, abs=1e-6)


# WORST CASES

@pytest.mark.parametrize("values, worst", [
    ([1.80, 1.83, 1.78], 0.03), ([1.78, 1.83, 1.80], 0.03),
    ([1.80, 1.77, 1.82], -0.03), ([1.82, 1.77, 1.80], -0.03),
])
def test_farthest_is_signed_and_order_free(values, worst):
    assert measure.farthest(values, 1.8) == pytest.approx(worst)


@pytest.mark.parametrize("levels, expected", [((1.830, 1.780), 30.0), ((1.780, 1.830), 30.0),
                                               ((1.770, 1.820), -30.0), ((1.820, 1.770), -30.0)])
def test_rail_offset_finds_worst_cycle(levels, expected):
    time = np.linspace(0, 60 * PERIOD, 60 * 200 + 1)
    cycle = np.floor(time / PERIOD)
    vout = np.where(cycle == 20, levels[0], np.where(cycle == 40, levels[1], 1.8))
    vout = vout + 0.05 * np.sin(2 * np.pi * FREQUENCY * time)
    assert measure.rail_offset_mv(time, vout, edges_of(time), 1.8) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("offsets", [(-0.100, -0.060), (-0.060, -0.100)])
def test_well_margin_takes_the_worse_well(offsets):
    rectifier = Rectifier(well_offsets=offsets)
    c = rectifier.columns()
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    margin = measure.well_margin_mv(c["time"], c["wellp"], c["welln"], c["acp"], c["acn"], c["vout"], edges)
    assert margin == pytest.approx(-100.0, abs=1e-6)


def test_well_margin_sees_the_rail():
    time = np.linspace(0, 60 * PERIOD, 12001)
    low = np.zeros_like(time)
    vout = np.full_like(time, 1.8)
    margin = measure.well_margin_mv(time, vout - 0.02, vout + 0.01, low, low, vout, edges_of(time))
    assert margin == pytest.approx(-20.0)


# TANK, LEVELER, SUPPLY

def test_tank_peak_is_mean_of_cycle_peaks():
    time = variable_time(60 * PERIOD, 20e-12, 200e-12, seed=4)
    peak = np.where(np.floor(time / PERIOD) % 2 == 0, 2.5, 2.7)
    differential = peak * np.sin(2 * np.pi * FREQUENCY * time)
    acp, acn = 2.0 + differential / 2, 2.0 - differential / 2
    assert measure.tank_peak_v(time, acp, acn, edges_of(time, stop=60 * PERIOD)) == pytest.approx(2.6, rel=1e-4)


def test_settle():
    rectifier = Rectifier()
    c = rectifier.columns()
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    assert measure.settle_pct(c["time"], c["amp"], edges) == pytest.approx(rectifier.settle_pct(), rel=1e-4)


def test_quiescent_sign():
    time = np.linspace(0, 60 * PERIOD, 1001)
    with pytest.raises(MeasurementError, match="sign of ivdda"):
        measure.quiescent_ua(time, np.full_like(time, -50e-6), edges_of(time))


# REVERSE CHARGE

def test_reverse_pulse_reads_its_charge():
    rectifier = Rectifier(displacement_charge=0.0)
    c = rectifier.columns()
    start = 30 * PERIOD
    charge = measure.reverse_charge(c["time"], c["iout"], c["acp"], c["acn"], c["vout"], c["gatep"], c["gaten"],
                                    0.5, start, start + PERIOD / 2)
    assert charge == pytest.approx(0.3e-12, rel=1e-6)


def test_displacement_pair_reads_zero():
    rectifier = Rectifier(reverse_charge=0.0, displacement_charge=0.5e-12)
    c = rectifier.columns()
    charge = measure.reverse_charge(c["time"], c["iout"], c["acp"], c["acn"], c["vout"], c["gatep"], c["gaten"],
                                    0.5, 6 * PERIOD, 60 * PERIOD)
    assert abs(charge) < 1e-18


def test_reverse_share_of_forward_charge():
    rectifier = Rectifier()
    c = rectifier.columns()
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    share = measure.reverse_pct(c["time"], c["iout"], c["acp"], c["acn"], c["vout"], c["gatep"], c["gaten"],
                                0.5, edges)
    assert share == pytest.approx(3.0, rel=1e-4)


def test_reverse_needs_a_gate_on():
    rectifier = Rectifier(gate_on_drop=2.0)
    c = rectifier.columns()
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    share = measure.reverse_pct(c["time"], c["iout"], c["acp"], c["acn"], c["vout"], c["gatep"], c["gaten"],
                                2.0, edges)
    assert share == 0.0


def test_reverse_with_swapped_iout_fails():
    rectifier = Rectifier()
    c = rectifier.columns()
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    with pytest.raises(MeasurementError, match="sign of iout"):
        measure.reverse_pct(c["time"], -c["iout"], c["acp"], c["acn"], c["vout"], c["gatep"], c["gaten"], 0.5, edges)


# START-UP

def test_rise_time_of_exponential():
    onset, tau = 1e-6, 3e-6
    time = variable_time(40e-6, 0.1e-9, 1e-9, seed=5, extra=[onset])
    vout = 1.9 * (1 - np.exp(-np.maximum(time - onset, 0) / tau))
    assert measure.rise_us(time, vout, onset, 1.71) == pytest.approx(3 * np.log(10), rel=1e-5)


def test_rise_time_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError, match="never reaches"):
        measure.rise_us(time, 1.70 * time / time[-1], 1e-6, 1.71)
    with pytest.raises(MeasurementError, match="already"):
        measure.rise_us(time, np.full_like(time, 1.8), 1e-6, 1.71)


def test_rail_and_slope_at_two_microseconds():
    onset = 0.5e-6
    time = variable_time(5e-6, 0.1e-9, 1e-9, seed=6, extra=[onset])
    ramp = 0.2e6 * np.maximum(time - onset, 0)  # 0.2 V/us
    vout = 0.3 + ramp + 0.02 * np.sin(2 * np.pi * FREQUENCY * time)
    at = onset + 2e-6
    assert measure.rail_at_v(time, vout, FREQUENCY, at) == pytest.approx(0.3 + 0.2 * (2 - 0.5e6 * PERIOD), abs=1e-5)
    assert measure.rail_slope_v_per_us(time, vout, FREQUENCY, at) == pytest.approx(0.2, rel=1e-4)
    assert measure.rail_slope_v_per_us(time, 2.0 - vout, FREQUENCY, at) == pytest.approx(-0.2, rel=1e-4)


# LOAD STEP

def excursions(case):
    c = case.columns()
    down = measure.step_excursions(c["time"], c["vout"], case.step_down, case.step_up)
    up = measure.step_excursions(c["time"], c["vout"], case.step_up, c["time"][-1])
    return down, up


@pytest.mark.parametrize("ratios", [(0.30, 0.15), (0.15, 0.30)])
def test_ring_ratio_through_skip_ripple(ratios):
    down, up = excursions(LoadStep(down_ratio=ratios[0], up_ratio=ratios[1]))
    assert 100 * down[1] / abs(down[0]) == pytest.approx(100 * ratios[0], abs=0.05)
    assert 100 * up[1] / abs(up[0]) == pytest.approx(100 * ratios[1], abs=0.05)
    assert measure.ring_pct([down, up]) == pytest.approx(30.0, abs=0.05)
    assert down[0] > 0 > up[0]


def test_skip_ripple_spoils_a_short_average():
    case = LoadStep()
    c = case.columns()
    first, rebound = measure.step_excursions(c["time"], c["vout"], case.step_down, case.step_up, width=10e-9)
    assert abs(100 * rebound / abs(first) - 30.0) > 10


def test_droop_of_a_plain_step():
    time = variable_time(10e-6, 0.2e-9, 2e-9, seed=7, extra=[4e-6, 4.01e-6])
    vout = 1.8 - 0.01 * np.clip((time - 4e-6) / 10e-9, 0, 1)
    first, rebound = measure.step_excursions(time, vout, 4e-6, time[-1])
    assert measure.droop_mv(first) == pytest.approx(10.0, abs=1e-6)
    assert rebound == 0.0
    first, _ = measure.step_excursions(time, 3.6 - vout, 4e-6, time[-1])
    assert measure.droop_mv(first) == pytest.approx(-10.0, abs=1e-6)


def test_step_too_early_for_the_average():
    case = LoadStep(step_down=0.5e-6)
    c = case.columns()
    with pytest.raises(MeasurementError, match="too short"):
        measure.step_excursions(c["time"], c["vout"], case.step_down, case.step_up)


# LINE

@pytest.mark.parametrize("levels, expected", [((1.795, 1.801), 6 / 2.1), ((1.801, 1.795), -6 / 2.1)])
def test_line_regulation(levels, expected):
    time = variable_time(20e-6, 0.1e-9, 2e-9, seed=8)
    vout = np.where(time < 10e-6, levels[0], levels[1]) + 0.01 * np.sin(2 * np.pi * FREQUENCY * time)
    low = measure.cycle_edges(time, FREQUENCY, 9e-6 - 54 * PERIOD, 9e-6)
    high = measure.cycle_edges(time, FREQUENCY, 19e-6 - 54 * PERIOD, 19e-6)
    assert measure.line_mv_per_v(time, vout, low, high, 2.4, 4.5) == pytest.approx(expected, rel=1e-4)


# SKIP BURSTS

def skipping(pattern, **changes):
    """Rectifier columns whose half cycles deliver in a repeating pattern, P half first."""
    rectifier = Rectifier(**changes)
    c = rectifier.columns()
    half = np.floor(2 * c["time"] / PERIOD).astype(int)
    on = np.asarray(pattern, dtype=bool)[half % len(pattern)]
    c["iout"] = np.where(on, c["iout"], 0.0)
    edges = measure.cycle_edges(c["time"], FREQUENCY, rectifier.window_start, rectifier.window_stop)
    return c, edges


def burst_of(c, edges):
    return measure.skip_burst(c["time"], c["acp"], c["acn"], c["iout"], edges)


@pytest.mark.parametrize("pattern, expected", [
    ([1, 1, 0, 1, 1, 1, 1, 0, 0, 0], 4),
    ([0, 0, 0, 1, 1, 1, 1, 0, 1, 1], 4),
    ([1, 0, 0, 0, 0, 0], 1),
    ([0, 1, 1, 0, 0, 0, 0, 0], 2),
])
def test_skip_burst_counts_consecutive_half_cycles(pattern, expected):
    assert burst_of(*skipping(pattern)) == expected


def test_skip_burst_of_full_conduction_is_every_half_cycle():
    assert burst_of(*skipping([1])) == 107


def test_skip_burst_of_no_pulse_is_zero():
    assert burst_of(*skipping([0])) == 0


def test_skip_burst_ignores_displacement_charge():
    assert burst_of(*skipping([1], forward_charge=0.0, reverse_charge=0.0, displacement_charge=2e-12)) == 0


def test_skip_burst_needs_the_pulse_charge():
    assert burst_of(*skipping([1], forward_charge=4e-12, reverse_charge=0.0)) == 0
    assert burst_of(*skipping([1], forward_charge=6e-12, reverse_charge=0.0)) == 107


def test_skip_burst_with_swapped_iout_reads_no_pulse():
    c, edges = skipping([1, 1, 0])
    assert burst_of(c, edges) == 2
    c["iout"] = -c["iout"]
    assert burst_of(c, edges) == 0


def test_skip_burst_without_a_tank_fails():
    c, edges = skipping([1])
    with pytest.raises(MeasurementError, match="zero crossings"):
        measure.skip_burst(c["time"], c["acp"] * 0, c["acn"] * 0, c["iout"], edges)


def test_skip_burst_with_a_distorted_tank_fails():
    c, edges = skipping([1])
    tank = c["acp"] - c["acn"] + 0.9 * c["acp"].max()
    with pytest.raises(MeasurementError, match="half cycles of"):
        measure.skip_burst(c["time"], np.maximum(tank, 0), np.maximum(-tank, 0), c["iout"], edges)


# RAIL MAXIMUM AFTER THE LOAD RAMP

def test_rail_max_skips_the_preset_start():
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.8 + 0.25 * np.exp(-((time - 1.4e-6) / 0.3e-6) ** 2) + 0.05 * np.exp(-((time - 6e-6) / 0.1e-6) ** 2)
    assert measure.rail_max_v(vout) == pytest.approx(2.05, abs=1e-3)
    assert measure.rail_max_v(vout, time, 3e-6) == pytest.approx(1.85, abs=1e-3)
    assert measure.rail_max_v(vout[::-1], time, 3e-6) == pytest.approx(2.05, abs=1e-3)


def test_rail_max_start_outside_the_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError, match="outside the record"):
        measure.rail_max_v(np.full_like(time, 1.8), time, 12e-6)
