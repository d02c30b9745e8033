# Measurements

Each whole-circuit testbench leaves two files in its run folder: `record.txt`, written by ngspice `wrdata` with `wr_singlescale` and `wr_vecnames`, and `meta.txt`, a list of `key value` lines. After each run the sign-off command calls `python3 -m bairect.post BENCH` from the project root with `SIGNOFF_DIR` set to that folder. The post reads both files, computes the bench's figures and prints them as `name = number`, six decimals each. A folder may also be given as a second argument, which is how we run a post by hand on an old run.

The package is `bairect` and needs only numpy at run time. It is installed with `pip install -e .`, and its tests run with `python3 -m pytest -q tests`.

| Module | Contents |
|---|---|
| `bairect.record` | reading and checking `record.txt` and `meta.txt` |
| `bairect.measure` | the figures, as functions on numpy arrays |
| `bairect.post` | the command line, one function a testbench |
| `bairect.stress` | the highest voltage across any two terminals of each rated device, from the run's netlist and `stress.raw` |

## Inputs

The record's header names its columns, and `time` comes first. A column named `v(acp)` is read as `acp`, although the decks rename their vectors with `let`. Times must rise strictly. Currents are signed as follows.

| Column | Positive when |
|---|---|
| `iacp`, `iacn` | current flows from the tank into the pin |
| `iout` | current flows out of the VOUT pin into the rail |
| `iload` | the load draws current from the rail |
| `ivdda` | current flows into the VDDA pin |

The metadata keys are `frequency`, `window_start` and `window_stop` for every bench, with `target_rail` and `gate_on_drop` where a figure uses them. The start-up bench adds `onset`, the load-step bench `step_down` and `step_up`, and the line bench two windows (`line_low_start`, `line_low_stop`, `line_high_start`, `line_high_stop`) with their tank peaks (`line_low_peak`, `line_high_peak`). The passive-rail bench needs only `frequency`, and its record holds `ihold`, the current into the source that holds ACTIVE low (positive when the detector pulls ACTIVE up).

The start-up testbench steps on the drive that holds the row's tank peak once regulated with its load, so the tank peaks higher while the IP is passive (`startup_onset_peak`). The start-up bench stops 10 us after READY has risen with soft start over, so its record ends at a time that differs by corner and condition. Its figures over the last 54 cycles are taken from the record's own end, and the deck prints `run_us` and `after_ready_us` (the time from READY to the end, 10 when the stop was reached and 0 when READY never rose) for the log.

## Cycles and averages

A window is cut into whole periods of 1/`frequency`, counted back from its stop time, so the window's end is exact and its start snaps to a cycle edge. A window that misses a whole number of cycles by more than 1% of a period fails. The 1% covers the six digits that ngspice echoes into `meta.txt`, and a window half a cycle off is still caught.

The simulator's time step varies by two orders of magnitude between the switching edges and the rest of a cycle, so a plain sample mean would weight the edges far too heavily. We therefore treat the record as piecewise linear and integrate it exactly by trapezoids between the cycle edges, which are interpolated into the record. A product such as V(VOUT)·I(load) is formed at the record's points and integrated the same way. Extremes are taken over the record's points plus the interpolated window edges, which is exact for a piecewise-linear trace.

## Figures

| Bench | Figure | Definition |
|---|---|---|
| rectifier, mismatch | `rail_offset_mv` | cycle average of VOUT farthest from `target_rail`, signed, in mV |
| rectifier | `efficiency_pct` | 100 · mean(V(VOUT)·I(load)) / mean(V(ACP)·I(ACP) + V(ACN)·I(ACN)) over the window |
| rectifier | `reverse_pct` | 100 · reverse charge / forward charge over the window |
| rectifier | `quiescent_ua` | mean of I(VDDA) over the window, in uA |
| rectifier | `tank_peak_v` | mean over the window's cycles of each cycle's largest \|V(ACP) − V(ACN)\| |
| rectifier | `rail_max_v` | largest VOUT from `judge_start` (the end of the 3 us load ramp) to the end of the record |
| startup | `rail_max_v` | largest VOUT in the whole record |
| rectifier | `well_margin_mv` | least of V(WELLP) − max(V(ACP), V(VOUT)) and V(WELLN) − max(V(ACN), V(VOUT)) in the window, in mV |
| rectifier | `skip_burst` | longest run of consecutive conducting half cycles in the window, a half cycle lying between two zero crossings of V(ACP) − V(ACN) and conducting when the net charge into VOUT in it exceeds 5 pC |
| rectifier | `settle_pct` | 100 · (max − min) / mean of the leveler amplitude over the window |
| rectifier | `drive_v` | mean of the leveler amplitude over the window, in V, which the drive generator types into `benches/drives.spice` |
| startup | `rise_us` | first time after `onset` at which VOUT reaches 1.71 V, less `onset`, in us |
| startup | `final_offset_mv` | `rail_offset_mv` over the last 54 cycles of the record |
| startup | `onset_peak_v` | largest \|V(ACP) − V(ACN)\| in the record |
| startup | `rail_2us_v` | average of VOUT over the cycle that ends 2 us after `onset` |
| startup | `rail_slope_2us_v_per_us` | least-squares slope of the 14 cycle averages centred on 2 us after `onset` |
| passive | `passive_rail_v` | mean of VOUT over the last 54 cycles of the record |
| passive | `passive_drift_mv` | that mean less the mean over the 54 cycles before, in mV, which shows whether the rail had settled |
| passive | `passive_tank_peak_v` | `tank_peak_v` over the last 54 cycles |
| passive | `hold_ua` | mean current into the ACTIVE hold source over the last 54 cycles, in uA |
| loadstep | `ring_pct` | 100 · rebound / first excursion, the larger of the two steps |
| loadstep | `droop_mv` | first excursion after `step_up`, in mV, positive when the rail falls |
| line | `line_mv_per_v` | 1000 · (mean VOUT in the high window − mean VOUT in the low window) / (`line_high_peak` − `line_low_peak`) |

The rectifier figures count only when `settle_pct` is 0.5 or less, because the leveler must have settled before the window.

### Reverse charge

Reverse charge is the charge that flows back into the VOUT pin (I(VOUT) below zero, counted positive) while both tank pins are below VOUT and at least one switch gate is still on. A gate counts as on when it is more than `gate_on_drop` below VOUT. Forward charge is the net charge out of the pin over the window plus the reverse charge. Charge that flows back at other times is displacement current of the falling pin and the junctions, and is not counted, because at light load it can reach the size of the whole 3% allowance with no switch conducting.

The condition changes state inside a simulator step, so the crossings of I(VOUT), of each pin through VOUT and of each gate through its on level are added to the time axis first. Each segment then lies wholly inside or outside the condition, and the clipped current is integrated exactly.

### Skip bursts

A half cycle counts as conducting by the charge it delivers rather than by its gate, because near the end of a skipped half cycle a gate can dip 0.5 to 0.6 V below the rail for about 1 ns without turning its switch on. The 5 pC threshold is a tenth of the shortest-pulse limit and above the 3.7 pC that a 0.1 mA load takes in a half cycle. The pins' displacement charge through the switch drains flows in and out within the half cycle and nets to about zero. Only the whole half cycles between the first and last tank crossing in the window are counted, and a half cycle shorter than 0.35 or longer than 0.65 periods fails the figure.

A preset rectifier run starts with every control node at 0 V, and its rail overshoots to about 2.05 V in the first 1.5 us before the amplifier has left its lower clamp. That start is not an operating condition of the IP (the start-up bench covers the real one), so `rail_max_v` of the rectifier is taken from the end of the load ramp, as its other figures are.

### Load steps

The rail is first averaged over a trailing 1 us window. The average removes skip ripple and scales a 200 kHz ring by 0.935 without changing the ratio of its successive extremes. A trailing window also keeps the reference free of anything after the step. For each step the reference is the averaged rail at the step. The first excursion is the largest deviation from it before the next step (the end of the record for the step up), and the rebound is the largest deviation of the opposite sign after it. A step with no opposite deviation has a rebound of zero. The step down must come before the step up.

## Failures

The post prints no figure unless every figure of its bench was computed. Otherwise it prints one line on stderr that names the file, line or quantity, and exits with status 1 (status 2 for a wrong command line). These cases fail:

- a missing or unreadable `record.txt` or `meta.txt`
- a record whose last line has no newline (cut off while written), a row with the wrong number of values, a value that is not a number or not finite, or times that do not rise
- a column or metadata key that the bench needs and does not have
- a window that is not whole cycles, or a record that does not cover a window, the 1 us before a load step, or the cycles around 2 us after onset
- a rail that never reaches 1.71 V after onset, or is above it already at onset
- power into the pins, load power, forward charge, VDDA current or leveler amplitude that is not positive, or a load power above the input power
- load steps out of order, a step with no excursion, or line windows at the same tank peak

We chose to fail on a swapped current sign rather than print a figure from it. A rectifier takes power in at its pins and delivers it to its load, so a negative input or load power, a load power above the input, or a negative forward charge can only come from a sense source placed the wrong way round. Swapping the sign of one pin alone leaves an input power near zero, which fails one of the same checks.

## Tests

The test inputs are made in the tests from a formula and written in the ngspice format, except one that ngspice itself simulates. `tests/cases/` holds that deck (`resistor.sp`) and three small typed files in the same format (a sample of `wrdata` output, a garbled record and a sample of echoed metadata). The specification asks for four efficiency cases, which are in `tests/test_efficiency.py`.

| Case | Known answer | Tests |
|---|---|---|
| resistor of 1 kohm fed by a 2.6 V differential sine on a 1.3 V common mode, uneven time step | 3.38 mW in, 39.94% at 1.35 mW out | `test_resistor_fed_by_sine` |
| the same resistor simulated by ngspice, with the decks' `wrdata` and `echo` lines | 3.38 mW in, 40.48% at 1.36807 mW out, +12 mV rail | `test_resistor_simulated_by_ngspice` |
| pin or load currents with swapped signs, both pins or one | error | `test_swapped_current_signs`, `test_swapped_pin_currents_fail` |
| record cut inside a line, and cut at a line before the window ends | error, exit 1 | `test_truncated_record`, `test_truncated_record_fails`, `test_record_ending_early_fails` |
| damaged number, NUL bytes, lost exponent letter, simulator message in the data | error naming the line, exit 1 | `test_garbled_record`, `test_garbled_record_fails`, `test_bad_record` |
| triangle rail sampled 50 times more densely on its rising half | 20 mV exactly (a sample mean reads above 15 mV) | `test_variable_step_does_not_bias_means` |
| worst cycle +30 mV or −30 mV against a −20 mV or +20 mV cycle, both orders | the signed worst | `test_rail_offset_finds_worst_cycle`, `test_farthest_is_signed_and_order_free` |
| P well 100 mV low and N well 60 mV low, and the reverse | −100 mV | `test_well_margin_takes_the_worse_well` |
| 0.3 pC reverse pulse with a gate on, after 10 pC forward | 0.3 pC, 3% | `test_reverse_pulse_reads_its_charge`, `test_reverse_share_of_forward_charge` |
| 0.5 pC displacement pulse pair with both pins below the rail and the gates off | 0 | `test_displacement_pair_reads_zero` |
| damped 200 kHz rings of 30% and 15% per half period with a 20 mV skip sawtooth, both orders | 30% | `test_ring_ratio_through_skip_ripple`, `test_loadstep` |
| the same record with a 10 ns average | more than 10 points off | `test_skip_ripple_spoils_a_short_average` |
| 10 mV rail drop after the step up, and a rise | 10 mV and −10 mV of droop | `test_droop_of_a_plain_step` |
| exponential start-up, 3 us time constant to 1.812 V | 8.63 us, +12 mV, closed-form rail and slope at 2 us | `test_rise_time_of_exponential`, `test_startup` |
| rail 1.795 V then 1.801 V for tank peaks of 2.4 and 4.5 V, both orders | ±2.857 mV/V | `test_line_regulation`, `test_line` |
| passive rail 1.5 V stepping to 1.6 V at the start of the last 54 cycles, 3 V tank, 4 uA hold current | 1.6 V, 100 mV of drift, 3 V, 4 uA | `test_passive` |
| leveler amplitude rising linearly by 2 mV over the record | its mean over the window | `test_rectifier` |
| passive record without `ihold`, with a simulator message inside, or shorter than 108 cycles; rectifier record without `amp` or with a dead leveler | error, exit 1 | `test_passive_*`, `test_drive_*` |
| a whole rectifier cycle model through the command line | every rectifier figure | `test_rectifier` |
| 10 pC pulses in repeating patterns of half cycles, both orders, none, every one, 4 and 6 pC, a displacement pair alone, the current's sign swapped | the longest run (4, 4, 1, 2), 0, 107, 0 and 107, 0, 0 | `test_skip_burst_*` |
| a tank with no crossing, and one whose half cycles are unequal | error | `test_skip_burst_without_a_tank_fails`, `test_skip_burst_with_a_distorted_tank_fails` |
| a rail spike of 0.25 V at 1.4 us and one of 0.05 V at 6 us, judged from 3 us, and reversed | 1.85 V and 2.05 V | `test_rail_max_skips_the_preset_start` |
| missing column, meta key or file, broken window, steps out of order | error, exit 1 | `tests/test_post.py` |

Apart from the resistor deck, the tests use synthetic records. No post has been run on a record from the transistor-level testbenches yet, so the first sign-off runs are the first check of the column names and current signs that those decks write. The resistor deck does use their sense-source orientation, and it reads a positive input and load power.

## Device stress

`python3 -m bairect.stress [--from SECONDS]` runs after the comparator testbench, and the start-up post calls it when `meta.txt` holds `stress 1`. It reads `run.sp` in the run folder with the relative files it includes (the cells), and skips absolute includes, which are the kit's models. It flattens every subcircuit instance down to the kit devices and names each node as ngspice does (`xcore.xcomparatorp.clampsrc`). A device whose model matches `sky130_fd_pr__*_01v8*` is rated 1.95 V, one matching `*g5v0d10v5*` 5.5 V, and any other kit device is skipped.

The waveforms are the ngspice binary raw file `stress.raw`, written by `write` after a run with `save all`. For each rated device the figure is the largest absolute difference over time between any two of its four terminals, from `--from` on. The post prints `stress_1v8_v` and `stress_5v_v`, and a comment line for each naming the device and its two terminals. A device on a node missing from the file, an instance of an unknown cell, a wrong port count, a truncated or non-binary file and a class with no device all fail the run.

