Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second review of the architecture added four more cases (R1 to R4). The
table keeps each failing case, its severity, the fix, and the test or run that
covers it. "Row" means a row of ``signoff/bairect.toml`` that ``signoff run``
judges at every corner unless it says otherwise. The results named are from
the schematic, in the one ``signoff run`` that the README's table reports.
Where a cover is not run yet, the cell says so, and ``signoff/pending`` lists
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An integrating amplifier with the rail pole leaves two integrators and
       about 5 degrees of margin at light load, 24 degrees at 2 mA.
     - blocker
     - Proportional-integral amplifier, its zero near a third of the
       crossover.
     - Row ``stability`` (``loadstep`` at 1 and 2 mA, every corner): run,
       missed (56.7% at ff_hot and 37.1% at tt, both at 1 mA), listed. The
       ``amp`` bench prints the zero (26 to 43 kHz) and the gain above it.
   * - DR2
     - At AC onset with VDDA at 0 V an undefined passive state either stalls
       the rail or leaves the tank unloaded to ring past 5.5 V.
     - blocker
     - Passive mode is the unpowered state. The gate tie and the pull-up
       disable are driven from the well side, ACTIVE only above the handover
       level.
     - Rows ``startup_onset_peak`` (at most 4.5 V) and ``startup_rising``
       (rail still rising 2 us after onset), ``startup`` from all-zero: run
       and met (3.24 V, 0.23 V/us at the least).
   * - DR3
     - At 0.1 mA the falling pin's junction charge and the well moving
       through VOUT read as reverse charge with no reverse conduction.
     - blocker
     - Only the switch drains reach VOUT. Reverse charge is counted only with
       both pins below the rail and a gate still on.
     - pytest cases in ``tests/test_measure.py`` (capacitive pulse pair reads
       0, a 0.3 pC reverse pulse reads 0.3 pC): run and passing. The patched
       run with both switches held off read 0.002 pC a cycle, with the rail
       pulled below ground (``doc/review_runs.md``); the run at a held rail
       is listed.
   * - DR4
     - A leveled bench from rest at 2.4 or 2.6 V and 2 mA never leaves
       passive mode.
     - blocker
     - Benches start from a preset rail with the load ramped on. READY tells
       the tag when to load the rail.
     - Row ``headroom`` (``rectifier`` at 2.4 V and 2 mA, every corner): run
       and met (-30.3 mV at ss_cold). The run from rest is not recorded.
   * - DR5
     - A 3 ns turn-on delay lets the pin overshoot about 1 V at 4.5 V, so the
       shortest pulse is over 100 pC and the rail relays.
     - major
     - Turn-on anticipation, 1.5 ns turn-off, a per-half-cycle skip
       comparator, the amplifier held while skipping.
     - Row ``rail`` at 4.5 V with 0.1 and 2 mA: run, missed at 0.1 mA
       (+60.2 mV at ss_cold), listed. Row ``rail_max``: met (1.948 V). Rows
       ``turnon_overshoot`` and ``shortest_pulse`` on the ``comparator``
       bench: missed (0.86 V, 189 pC), listed.
   * - DR6
     - The bulk selector's dead band leaves the well floating during
       conduction and forward-biases the switch's p+ into its well.
     - major
     - A well-tie PMOS from the pin, switched with the switch.
     - Rows ``well_margin`` and ``well_margin_efficiency``: run, missed
       (-720 and -855 mV), listed.
   * - DR7
     - Start-up in a strong field overshoots the rail to 2.0 to 2.5 V.
     - major
     - Soft start released over about 5 us, skip bounding the rail.
     - Rows ``rail_max``, ``startup_rail_max`` and
       ``startup_strong_rail_max``: run and met (1.948, 1.842 and 1.920 V).
   * - DR8
     - A 30 ohm path loses 0.7 to 0.9 mW at 2.6 V and 2 mA, and the
       overshoot dump had no budget.
     - major
     - Path of 13 ohm at tt and 15 ohm at ff_hot, overshoot line in the
       budget.
     - Rows ``ron_path`` and ``ron_path_tt``: met (12.6 ohm at ff_hot,
       12.1 at tt). Row ``efficiency``: met at tt and ss_cold (78.9% at tt),
       missed at ff_hot, where the rail collapses (11.0%), listed.
   * - DR9
     - A 0.1 mA load step reads 13 to 280% of ringing from skip ripple
       alone.
     - major
     - Stability judged at 1 and 2 mA on a 1 us moving average.
     - pytest ring case in ``tests/test_measure.py``: run and passing. Row
       ``stability`` as for DR1.
   * - DR10
     - The extracted core would put one sign-off run near 60 minutes.
     - minor
     - Budget set on the extracted core; benches start from a preset rail.
     - ``doc/simulation_time.md`` records the whole run (454 CPU-minutes,
       about 10 CPU-minutes for a 30 us run on the schematic). The budget is
       missed and listed. Signoff gives no per-run CPU time.
   * - DR11
     - With the first fixture (coupling 0.15) the 2.4 and 2.6 V points lay
       on the unstable branch of the constant-power load.
     - blocker
     - Fixture of 2.0 uH coils at coupling 0.4, about 330 ohm Norton source.
     - ``benches/coil.spice`` holds the fixture. The run at 2.4 V and 2 mA
       with the leveler frozen for 20 us held the tank peak within 1.5% and
       the mean rail within 0.13% (``doc/review_runs.md``).
   * - R1
     - READY rises with ACTIVE at 1.3 V, before soft start, so a tag that
       loads the rail at READY drops it back to passive mode.
     - major
     - READY rises only after soft start and with the rail above 1.71 V.
     - Row ``ready_level``: met (1.735 to 1.736 V). Row
       ``startup_ready_load`` (2 mA applied at READY): missed at every corner
       (268 mV low at tt, collapse at ff_hot, 1.38 V at ss_cold), listed.
   * - R2
     - The well tie opens at an early turn-off, and the pin then rises inside
       the selector's dead band with the well floating.
     - major
     - The tie stays on whenever the pin is above the rail, after an early
       turn-off and in skipped half cycles.
     - Row ``well_margin_efficiency`` (2.6 V and 2 mA, where turn-off is
       early) with ``well_margin``: missed (-855 mV), listed. The tie drive
       is in the comparator, the well still droops.
   * - R3
     - In a strong field the passive rail runs from 1.3 V to 1.95 V in about
       0.4 us, faster than a slow handover.
     - major
     - Handover delay of 0.2 us or less.
     - Rows ``handover_delay`` (0.019 us at most) and
       ``startup_strong_rail_max`` (1.920 V at ss_cold, start-up at 4.5 V
       and 0.1 mA): run and met.
   * - R4
     - At 4.5 V and 0.1 mA the skip comparator sets the rail, and its offset
       had no budget, so the rail sigma can pass at 2.6 V and fail there.
     - major
     - Skip comparator input sigma 3 mV or less.
     - Row ``skip_offset_sigma``: met (2.90 mV over 20 samples). Row
       ``rail_sigma_skip`` (mismatch at 4.5 V and 0.1 mA): missed (248 mV),
       set by the skip limit cycle rather than the offset, listed.

Review of the first circuit
---------------------------

The first circuit was read as netlists and as waveforms of ``signoff sim``
runs, and started from rest once in a separate fixture. Its findings (R5 to
R14) and the review of the revised plan (V1 to V5) are kept below. The
results named are from the schematic, in one ``signoff run
signoff/bairect.toml`` of this tree in the work tree (53.5 minutes on 8
cores), which is the run that the README's table reports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - Latched collapse: at ff_hot, 2.6 V and 2 mA the well fell 0.8 V below
       the rail, the switch conducted backwards and VDDA drew 6 mA, for good.
     - blocker
     - Traced in ``doc/failure_well_collapse.md``: the comparator's
       anticipation resistor, a short res_xhigh_po body, jumped to a false
       model state near 100 V in one time step, and the reference device's
       substrate current then pulled the well down. The resistor is now a
       res_high_po of the same value, and so are the amplifier's and the bias
       tree's short bodies. Both well ties now follow the turn-on detector
       alone, with a rail-side tie added, and the gate driver breaks before
       it makes.
     - ``rectifier`` at 2.6 V and 2 mA regulated without collapse at tt,
       ss_cold and ff_hot in ``signoff sim`` runs of the fixed comparator
       with the first circuit's amplifier and skip comparator (-31, -23 and
       -29 mV). In the whole run the same point reads -128 mV
       at tt (a limit cycle, no collapse), and at ss_cold the rail is left in
       passive mode near 1.0 V. Rows ``vdda_current`` and ``droop``: missed,
       listed.
   * - R6
     - The light-load budget summed to 40 to 50 mV; +53 mV measured at tt,
       4.5 V and 0.1 mA.
     - major
     - Skip level 0 to 2.5 mV above VREF at FB, shortest pulse 50 pC.
     - Rows ``rail``, ``skip_threshold`` and ``shortest_pulse``: missed,
       listed (+101 mV at ff_hot, 4.58 mV at ss_cold, 253 pC).
   * - R7
     - Turn-off delay of 4.1 to 4.7 ns and turn-on overshoot of 0.69 to
       0.86 V give 180 to 189 pC pulses.
     - major
     - Not fixed. The shortest pulse is now read at VCTL of 1.45 V, the
       lowest upper clamp, rather than 1.8 V.
     - Rows ``turnoff_delay``, ``turnon_overshoot``, ``shortest_pulse``:
       missed (5.0 ns, 0.54 V, 253 pC), listed.
   * - R8
     - The well sits 0.4 to 0.6 V below the rail after each falling edge.
     - major
     - Rail-side well tie added. The pin-side tie still releases late, so
       the well follows the falling pin (``doc/failure_tie_release.md``).
     - Rows ``well_margin``, ``well_margin_efficiency`` and
       ``comparator_well_margin``: missed (-601 and -679 mV), listed.
   * - R9
     - Quiescent 120 to 131 uA at tt against 110.
     - major
     - Not fixed. The detectors are still biased for the whole cycle.
     - Row ``quiescent``: missed (121 to 143 uA at tt), listed.
   * - R10
     - The rail rings at 2 to 3 MHz from the skip and amplifier interplay.
     - major
     - Strobed skip latch and a bounded VCTL step a skipped half cycle.
     - Row ``stability``: met at ss_cold and ff_hot, missed at tt (70.4% at
       2 mA), listed.
   * - R11
     - The overdrive detector was not built.
     - major
     - Built in ``bairect_startup``; it holds VCTL at the lower clamp in
       dropout through the soft-start push.
     - Rows ``overdrive_clear`` and ``overdrive_hold``: met. Row
       ``overdrive_trip``: missed at ss_cold (260 mV), listed.
   * - R12
     - The READY-load start found its drive with the load absent.
     - minor
     - Drives typed per corner and condition from leveled runs with the
       load on (``benches/drives.py``).
     - Row ``startup_ready_load``: met at tt and ss_cold, missed at ff_hot
       (-44.7 mV), listed.
   * - R13
     - Rail sigma read 352 mV because samples left regulation.
     - major
     - Every sample regulates at 2.6 V and 1 mA.
     - Row ``rail_sigma``: met (10.77 mV over 20 samples). Row
       ``rail_sigma_skip``: missed (148 mV), listed.
   * - R14
     - One whole sign-off run took 454 CPU-minutes.
     - major
     - Typed drives, runs stopped at their settling, one instance per wide
       device.
     - ``doc/simulation_time.md``: 384 CPU-minutes for the whole signoff
       run of this tree, against 200, listed.
   * - V1
     - A continuous skip comparator sees the previous pulse's peak.
     - major
     - Regenerative latch strobed before each turn-on, no hysteresis.
     - Rows ``skip_delay`` and ``skip_clean``: missed at ss_cold (4.69 ns)
       and at tt and ff_hot (36 and 48 edges), listed. The latch's current
       copies lag FB by 130 to 190 ns (``doc/failure_skip_latency.md``).
   * - V2
     - One skip held VCTL at the early-turn-off end; separate skip and
       amplifier offsets.
     - major
     - The latch compares copies of the amplifier pair's drain currents. A
       skipped half cycle moves VCTL by 4 to 5 mV (amp bench).
     - Row ``skip_offset_sigma``: missed (3.64 mV), listed.
   * - V3
     - The passive rail at ss_cold may sit below the handover level.
     - major
     - Confirmed on the first circuit (4 mV of margin at ss_cold against
       150). The tank-powered gate clamp is not built.
     - ``make passive-rail``; listed. In the whole run the rail stays
       passive at ss_cold.
   * - V4
     - Droop after the 2 mA step back up.
     - major
     - Not fixed.
     - Row ``droop``: met at tt, missed at ss_cold (308 mV) and ff_hot,
       listed.
   * - V5
     - CI cost near 245 CPU-minutes on the schematic.
     - major
     - As R14.
     - As R14.

Review of the integrated circuit
--------------------------------

The integrated circuit of the previous section was read again from waveforms
of ``signoff sim`` runs with internal nodes saved, at the points where the
whole run missed. The findings below (I1 to I9) were found that way, I9 at the corner crossings,, and
each fix was checked in ``signoff sim`` runs before the whole run of this tree that the README reports (69 minutes on 6 cores), whose figures are given here. The figures in the table above are from the previous whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The skip latch stopped deciding below a VDDA of about 1.75 V at
       ss_cold, and the keeper held SKIP high while the rail fell, for good
       (tt, 4.5 V, 0.1 mA: rail at 1.418 V; ss_cold start-up: -659 mV).
     - blocker
     - The strobe delay's pull-ups reset their node within the strobe's low
       phase (``doc/failure_skip_pulse_recovery.md``).
     - Row ``function``: -659 mV at ss_cold before, +47.5 to +58.8 mV at every corner in the whole run (missed, listed, now high). Rows ``skip_threshold`` and ``skip_delay`` at tt unchanged (2.03 mV, 1.22 ns).
   * - I2
     - In every preset run FB started at the rail, since VDDA and VOUT
       counted as 0 V in the initial charge of the divider's capacitors,
       and the latch skipped for over a microsecond.
     - major (testbench)
     - VDDA, VOUT and the rail preset together in the harness
       (``doc/failure_preset_rail_dump.md``).
     - Row ``headroom`` at ss_cold, 2.4 V and 2 mA: -809 mV before, -224 mV in the whole run (missed, listed; I8 sets it now). Met at tt and ff_hot.
   * - I3
     - In preset runs the handover detector dropped ACTIVE for about 0.15 us
       while the bias line charged.
     - minor (testbench)
     - The bias line starts near its level in preset runs. A filter on the
       detector's sink removed the drop but let ACTIVE rise at a VDDA of
       1.07 V from rest, and was not kept
       (``doc/failure_ss_cold_regulation.md``).
     - Every preset whole-circuit run.
   * - I4
     - A switch turned on as ACTIVE rose stayed on after its pin fell below
       the rail, because the turn-off detector needs pin current to trip; the
       rail emptied into the tank.
     - blocker
     - The half-cycle latch is also set by BELOW while the switch is on.
     - Row ``headroom`` at ss_cold, 2.4 V and 2 mA: -809 mV before, -224 mV in the whole run (missed, listed; I8 sets it now). Met at tt and ff_hot.
   * - I5
     - The passive gate tie fed the tank into VDDA at a 4.5 V peak, and the
       well charge returned into VDDA, so the mean VDDA current was negative
       and the quiescent figure was refused.
     - major
     - Wider PASSIVE pull-down, well devices and passive gate tie on VOUT
       (``doc/failure_vdda_feed.md``).
     - Rows ``quiescent`` (95 to 108 uA at tt) and ``vdda_current`` (at most 118 uA): met at every point in the whole run.
   * - I6
     - The comparator bench's high drive was fixed, so its tank peaked at 3.6
       V with the first comparator and at 5.5 to 5.8 V with this one, while
       its rows are defined at a 4.5 V peak.
     - major (testbench)
     - The drive is scaled from two trial runs to a 4.5 V peak (4.40 to
       4.52 V reached).
     - Rows ``shortest_pulse`` (100 to 128 pC), ``turnon_overshoot`` and ``comparator_well_margin``: missed, listed, now read at a 4.5 V peak.
   * - I7
     - At 2 mA the latch skipped three to five pulses at a time while VCTL sat
       mid-range, and the rail limit-cycled at about 1 MHz.
     - major
     - Skipping is held off below the top of the VCTL range (SKIPRANGE), and
       the amplifier's proportional gain is raised
       (``doc/failure_loop_limit_cycle.md``).
     - Row ``stability``: 0% at tt and ff_hot, 2 mA, missed at ss_cold (71.2%) and at 1 mA at tt and ss_cold, listed.
   * - I8
     - At ss_cold the overdrive detector reads dropout during regulation:
       with VCTL at its lower clamp the pins peak only a switch drop above the
       rail, which holds VCTL at the clamp in turn.
     - major
     - Not fixed. A peak-hold on the detector's tap is the next step
       (``doc/failure_overdrive_trip.md``).
     - Rows ``headroom`` at ss_cold and ``overdrive_trip`` (260 mV at ss_cold): missed, listed.

   * - I9
     - At the ff_cold and fs_cold crossings the on-resistance testbench never
       closed the P switch, whose gate followed the pin to 26 V.
     - major
     - Not traced (``doc/crossings.md``).
     - ``make crossings``, listed as ``corner_crossings``.

In the same whole run the earlier findings stand as follows:

- R5: no run latched into a collapse, but at ss_cold, 4.5 V and 2 mA the
  circuit still drops to passive mode now and then (``rail`` -337 mV).
- R6: ``rail`` at 4.5 V and 0.1 mA reads +89 to +100 mV, set by the
  shortest pulse.
- R9: met, 95 to 108 uA at tt.
- R10: met at 2 mA at tt and ff_hot, missed at ss_cold and at 1 mA.
- R13: regressed, ``rail_sigma`` 44.8 mV over 20 samples, since four samples
  leave regulation low. ``rail_sigma_skip`` is met (10.9 mV).
- R14: 399 CPU-minutes for the whole signoff run, listed as
  ``simulation_time``.
- V2: ``skip_offset_sigma`` met (1.85 mV over 20 samples).
- V3: ``make passive-rail`` on this circuit gives 68.4 mV of margin at tt
  and 0.5 mV at ss_cold against 150, listed.

Review of the faster comparator and the peak-hold detector
----------------------------------------------------------

The circuit of the previous section was read again at the rows it still
missed, from ``signoff sim`` runs with internal nodes saved and from scratch
copies of their decks. Findings J1 to J7 came up that way. The figures in
the Covered by column are from the whole run that the README reports, unless
a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The turn-off detector was enabled only once the gate read low, STOP
       was charged by 10 uA, and the pull-up ran through its passive-mode
       series device, so a pulse lasted at least 4.4 ns after the close.
     - major
     - Detector enabled with the turn-on command, a faster STOP stage and
       fast latch input, pull-up without the series device, passive hold on
       LIFT, wider VCTL sink (``doc/failure_shortest_pulse.md``).
     - Row ``shortest_pulse``: 31.0 and 42.2 pC at ff_hot and tt (met),
       63.0 pC at ss_cold (listed), against 100 to 128 pC before. Rows
       ``turnoff_delay`` (2.77 to 3.27 ns), ``turnon_overshoot`` and
       ``rail_max`` (2.10 V at ss_cold) still missed, listed.
   * - J2
     - The charge-counting overdrive detector tripped 260 mV above the rail
       at ss_cold and read dropout during regulation there.
     - major
     - Peak hold on the pin taps against a matched reference follower, with
       a slow release (``doc/failure_overdrive_trip.md``).
     - Row ``overdrive_trip``: 144.9 to 148.9 mV (met, 260 mV at ss_cold
       before). ``overdrive_clear`` and ``overdrive_hold`` met. ``headroom``
       at ss_cold: +29.4 mV (met, -224 mV before).
   * - J3
     - A preset start with SEEN low held VCTL at its lower clamp, where the
       pins no longer peak above the trip, so 4 of 20 mismatch samples sat
       77 to 93 mV low on skips alone.
     - major
     - A skipped half cycle counts as a peak seen
       (``doc/failure_dropout_lock.md``).
     - Row ``rail_sigma``: 8.6 mV over 20 samples (met, 44.8 mV before).
       Sample 3 read -88.7 mV before and +17.8 mV after in a
       ``signoff sim`` run of 12 samples (mismatch bench, tt, 2.6 V, 1 mA).
   * - J4
     - The skip bench's ramp ran with steps of up to 1 ns, and its
       threshold and edge count depended on the step (ff_hot: -2.39 mV at
       1 ns, 2.89 mV at 0.05 ns).
     - major (testbench)
     - Both transients limited to 0.1 ns, and the skip level lowered by
       about 0.6 mV (``doc/failure_skip_bench_timestep.md``).
     - Row ``skip_threshold``: 1.21 to 2.12 mV (met, -2.39 mV at ff_hot
       before). ``skip_clean``: 2 edges at tt and ss_cold, 22 at ff_hot
       (listed). ``skip_offset_sigma``: 1.96 mV (met). ``skip_delay`` at
       ss_cold: 4.34 ns (listed).
   * - J5
     - The mismatch run is read 12 us after a preset start, while the
       amplifier's integrator still settles with a time constant of about
       10 us (+20.6 mV at 12 us, -2.5 mV at 40 us, tt, 2.6 V, 1 mA).
     - major (testbench)
     - Not fixed. Presets of the slow nodes change what a sample measures,
       and a settled run costs about 130 CPU-minutes more
       (``doc/failure_mismatch_settling.md``).
     - Row ``rail_sigma``, whose figure is the spread of that transient,
       listed.
   * - J6
     - The typed drives were found on the first circuit, so the mismatch
       runs typed for a 2.6 V peak sat near 2.19 V.
     - major (testbench)
     - ``make drives`` rerun on this circuit.
     - Every run with a typed drive (mismatch, start-up, load step, line).
       26 of 27 drives found; ss_cold, 4.5 V and 1 mA did not regulate in
       its leveled run (-126.6 mV) and has no drive, listed as ``drives``.
   * - J7
     - At ss_cold, 4.5 V and 2 mA SKIP stayed high for about 0.4 us while FB
       fell from 0.92 to 0.71 V, and the rail sagged to 1.46 V every 1 to
       1.5 us.
     - major
     - Not traced.
     - Row ``rail`` at ss_cold, 4.5 V and 2 mA reads +20.3 mV in the whole
       run (-337 mV before), so the sag did not show there; the leveled run
       at ss_cold, 4.5 V and 1 mA sat 126.6 mV low.

In this whole run the earlier findings stand as follows:

- R6: ``rail`` at 0.1 mA reads +49.6 to +59.9 mV at five points (+89 to
  +100 mV at 4.5 V before), listed.
- R10 and I7: ``stability`` met at every point (0 to 10.1%), and
  ``droop`` met (14.4 to 23.4 mV).
- R13: ``rail_sigma`` met (8.6 mV), read before the integrator has settled
  (J5). ``rail_sigma_skip`` met (7.5 mV).
- R14: 486 CPU-minutes for the whole signoff run, listed as
  ``simulation_time``.
- I8: fixed by J2.
- I9 and V3: ``make crossings`` and ``make passive-rail`` were not rerun on
  this circuit, listed.

Review of the corners-and-mismatch circuit
------------------------------------------

The circuit of the previous section (tree 5acad0e) was reviewed from its
netlists and from waveforms of ``signoff sim`` runs, by a reviewer with no
part in it (R15 to R21). The Confirmed column says whether a run of this
project's tree reproduced the failing case before it was mended. The
figures in the Covered by column are from the clean-clone CI run that the
README reports (commit 91e06a8, schematic) unless a bench run is named.
The review's own runs were not repeated in full. The Confirmed column names
the run of this tree that showed each case.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 8 24 28

   * - ID
     - Failing case
     - Severity
     - Confirmed
     - Fix
     - Covered by
   * - R15
     - The skip latch decided four to five half cycles late, through the
       amplifier pair's slow drain nodes, so pulses came in bursts of four
       to six and the rail sat +50 to +60 mV high at 4.5 V and 0.1 mA. In
       skip mode nothing brought the mean back to 1.8 V.
     - blocker
     - yes: the tree before the change read a burst of 6 and +49.6 mV
       (rectifier, tt, 4.5 V, 0.1 mA, trapezoidal 2 ns)
     - One clocked comparator a strobe on FB against a filtered copy of
       VREF, each decision lasting as long as its own strobe, SKIP a gate
       that delivers when the latch has not resolved; 32 devices against
       69 (``doc/control_blocks.md``). Integral action in skip mode is not
       built: four attempts in ``doc/failure_skip_integral.md``.
     - Rows ``skip_burst`` (1 at every corner, met), ``rail`` at 4.5 V and
       0.1 mA (+6.5 to +11.5 mV, met at every corner), ``function`` (+13.4
       to +18.6 mV, met), ``skip_delay`` (0.82 to 1.18 ns, met),
       ``rail_sigma_skip`` (9.4 mV, met). The rail row still misses at
       ff_hot, 2.4 V and 0.1 mA (+55.0 mV, no skipping there), listed.
   * - R16
     - ``Xclampenable``, a 1.8 V device, had 3.7 V on its drain at a 4.5 V
       peak.
     - blocker
     - yes, on the comparator bench
     - The clamp switch sits under a 5 V cascode with its gate on VDDA.
       A measurement of every device's terminal pairs against its rating
       (``bairect/stress.py``) found the 1.8 V logic kicked 0.3 to 0.4 V
       outside the rails on fast edges, and a skip-latch stack node that
       jumps volts within one 2 ns step of the strong start
       (``doc/failure_device_stress.md``).
     - Rows ``stress_5v`` (5.03 to 5.25 V) and ``stress_5v_start``
       (5.35 to 5.45 V): met. ``stress_1v8`` (2.17 to 2.20 V) and
       ``stress_1v8_start`` (2.59 to 3.37 V): missed, listed.
   * - R17
     - At ss_cold, 4.5 V and 1 mA the rail limit-cycled between 1.68 and
       2.04 V, where skipping hands over to conduction time.
     - blocker
     - yes: +64.2 mV with the range gate (rectifier, ss_cold, 4.5 V, 1 mA,
       commit 8758c8d)
     - Not fixed. Without the range gate the point read -40.2 mV, but 2.4 V
       and 2 mA then read -115.2 mV. Attempts in
       ``doc/failure_skip_handover_ss_cold.md`` and
       ``doc/failure_skip_range_gate.md``.
     - Row ``rail_boundary``: +59.1 mV at ss_cold (-14.2 and +11.7 mV at
       ff_hot and tt), missed, listed with its three attempts.
   * - R18
     - The pin-side well tie released 1.9 ns after the falling crossing, so
       the well margin read -320 to -630 mV.
     - major
     - yes, on the comparator bench (-672 mV at tt)
     - Not fixed. Three held-gate attempts closed most of the falling edge
       (-320 mV) but left the rising edge at -477 to -637 mV, where the
       rail-side tie lets go before the pin-side tie is on
       (``doc/failure_tie_release.md``).
     - Rows ``well_margin`` (-368 to -655 mV), ``well_margin_efficiency``
       (-410 to -472 mV) and ``comparator_well_margin`` (-638 to
       -675 mV): missed, listed with three attempts.
   * - R19
     - The planted fault ``pintie_phase`` aimed at a row that fails on the
       clean design, so it was never judged.
     - major
     - by reading the configuration
     - A second fault, ``anticipation_tap`` (the turn-on detector's tap
       resistor ten times too long), aimed at ``turnon_early`` on the
       comparator bench. ``pintie_phase`` stays listed.
     - The fault ``anticipation_tap`` is caught (``turnon_early`` fails
       under it at tt and ff_hot; the clean design reads 0.113 to
       0.217 V). ``pintie_phase`` is listed.
   * - R20
     - The whole-circuit figures depended on the step limit (efficiency
       73.4 to 75.3% between 2 and 0.25 ns).
     - major
     - yes: 74.30 and 75.60% at 0.5 and 0.125 ns, trapezoidal
     - Gear integration at 0.5 ns, which agrees with 0.125 ns within
       0.08 points of efficiency (convergence table in
       ``doc/simulation_time.md``). Applied to the rectifier bench alone,
       for its cost. At the converged setting the reverse row misses at
       4.5 V and 0.1 mA (``doc/failure_reverse_light_load.md``).
     - Convergence table in ``doc/simulation_time.md``, run at tt on the
       tree before the skip latch change. The start-up, load-step, mismatch
       and line testbenches still run the trapezoidal rule at 2 ns and are
       listed as ``convergence``. Row ``reverse`` at 4.5 V and 0.1 mA: 3.3
       to 6.4%, missed, listed.
   * - R21
     - The clean-clone CI run took 501 CPU-minutes against a budget of 200.
     - major
     - yes (the previous clean-clone run)
     - The skip bench rebuilt on short strobed runs (about 11 CPU-minutes
       against 93). An integrator preset for the mismatch samples did not
       hold (``doc/failure_mismatch_settling.md``). Fewer devices in the
       amplifier, a faster integrator and shorter load-step and line runs
       are not done.
     - The clean-clone CI run of commit 91e06a8: 447 CPU-minutes and 58.4
       minutes on 8 cores, against 200, listed as ``simulation_time``.

In the same run one row that the previous circuit met misses. The load
step at ss_cold and 1 mA rings 51.8% against 25 (``stability``), most likely
through the hand-over of R17, since the step down moves VCTL towards the
skip range (``doc/failure_stability_ss_cold.md``, not traced). It is listed.

Outside CI, on this circuit, after the CI run:

- V3: ``make passive-rail`` gives 305.5, 205.9 and 396.3 mV of margin at
  tt, ss_cold and ff_hot against 150 (0.5 mV at ss_cold before). Why the
  passive rail rose by about 200 mV was not studied.
- DR3: ``make review-dr3`` leaves 0.62 pC a cycle in the reverse window with
  both switches held off (1.27 pC before), listed.
- I9: ``make crossings``: the on-resistance bench never closes the P switch
  at ff_cold, fs_cold, fs_hot and ss_low_rc, listed. The skip latch holds
  its rows at every crossing.
- ``make startup-onset`` (5 us drive onset, 2.6 V, 1.8 kohm) regulates at
  every corner, see ``runs/startup_onset.txt``.

Findings from later runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Finding
     - Severity
     - Fix or state
     - Covered by
   * - ss_cold, 2.4 V, 0.1 mA from rest: pin coupling lifted the passive
       switch gate 0.6 V above the rail, so the start stalled near 1.1 V.
     - blocker
     - PASSIVE follows the well through 200 fF, with a 200 um PMOS gate
       tie (note "Passive start stalled at ss_cold in the weakest field").
     - Row ``startup_weak``: -18.9 mV at ss_cold, met (schematic,
       signoff sim of commit 12f7ecb).
   * - The same start at tt sits near +50 mV for about 8 us after soft
       start ends, because skipping stops below the skip range.
     - major
     - Not fixed, listed (note "Rail high after soft start in the weakest
       field").
     - Row ``startup_weak``: +52.8 mV at tt, missed, listed (schematic,
       signoff sim of commit 12f7ecb).
   * - The STOPFAST inverter tripped at a conducting switch's SENSEOFF
       level at ff_hot, so the on-resistance bench never closed the switch.
     - major
     - Its NMOS is as wide as its PMOS (note "Fast stop tripped on a
       conducting switch at ff_hot").
     - Row ``ron_path``: 12.56 ohm at ff_hot, met (schematic, signoff
       sim of commit 12f7ecb).
   * - The res_xhigh_po handover string jumped to a false model state of
       hundreds of volts at ss_cold, so the weak start collapsed.
     - blocker
     - String of res_high_po (note "Detector string fell into a false
       model state at ss_cold").
     - Row ``startup_weak`` at ss_cold, as above.
   * - The 5 V figure at onset holds only at the 4.5 V, 0.1 mA drive. At
       2 mA with the load off until READY, the tank rings past 5.5 V.
     - major
     - Not fixed, stated in the power-stage note.
     - No row, listed as ``stress_5v_onset_2ma``.

On the cells of commit 31a62ba, ``make passive-rail`` gives 287.3, 193.6
and 380.7 mV of margin above the handover level at tt, ss_cold and ff_hot
against 150 (``runs/passive_rail.txt``).

Findings during the first cut
-----------------------------

These came up in simulation and are kept as failure notes in ``doc/``. None
changed the architecture, but two moved one of its budgets.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Finding
     - Severity
     - Fix or state
     - Covered by
   * - The 1.2 mm switch gave a 20 ohm path at under 1 V of overdrive.
     - major
     - Switch of 1.6 mm and clamps of 1 mm a side (a budget change).
     - Rows ``ron_path`` and ``ron_path_tt``, met.
   * - The driver's pull-up, gated from VDDA, could not turn off with the
       pin above VDDA and fought the pull-down.
     - major
     - Level-shifted pull-up gate; turn-on is still late.
     - Row ``turnon_overshoot``, missed and listed.
   * - The skip comparator lagged the rail by 134 ns and its hold kicked
       VCTL through the zero resistor, so the rail relayed.
     - major
     - Speed-up capacitors on the divider, a 22 ns comparator, the hold
       moved to the Miller node.
     - Rows ``skip_delay`` and ``rail``; the limit cycle left is listed.
   * - A preset rail with ``uic`` started both gates low and dumped into
       the idle tank.
     - minor (testbench)
     - Gates, wells and FB preset in the harness.
     - Every whole-circuit run.
