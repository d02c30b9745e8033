# Rail collapse with the well below the rail

The design review (R5) saw the first circuit collapse at ff_hot, 2.6 V and 2 mA: a well tie still on after its pin fell below the rail dragged the well 0.8 to 0.9 V below the rail, the gate followed the well, the switch conducted backwards and VDDA drew 6 mA until the rail sat at 0.3 V. The current design still collapses at tt, with the same signature, and the path of the VDDA current is not found yet.

## Runs

| Run | Design | Result |
|---|---|---|
| rectifier, ff_hot, 2.6 V, 2 mA | first circuit, with 0 V sense sources added | regulated from 5 to 19 us (rail 1.78 to 1.81 V, VDDA 0.13 to 0.14 mA, lowest well 1.33 V), so the review's collapse was not reproduced |
| rectifier, tt, 2.6 V, 2 mA | ties on the detector, commit d3462fa | collapse at 18.82 us, rail 1.31 V at 19 us |
| rectifier, ff_hot, 2.6 V, 2 mA | commit d3462fa | regulated, rail +15.8 mV |
| rectifier, tt, 2.6 V, 2 mA | break before make, commit f7a1f56 | collapse at 7.58 us, rail 0.3 to 0.8 V afterwards |
| rectifier, ff_hot, 2.6 V, 2 mA | commit f7a1f56 | regulated, rail -27.6 mV |
| rectifier, tt, 2.6 V, 2 mA | f7a1f56 with a 30 uA turn-off sink (threshold 102 mV at tt, not committed) | regulated to 20 us, rail -66.9 mV (cycle average farthest from 1.8 V), reverse 0.01% |
| rectifier, tt, 4.5 V, 0.1 mA | same, 30 uA sink | regulated to 10 us, then collapse at 10.6 us on the P side (VDDA 6 to 17 mA, well 1.2 V) |
| rectifier, tt, 2.6 V, 2 mA | 25 uA sink, not committed | regulated, rail -29.9 mV, efficiency 79.0% |
| rectifier, tt, 4.5 V, 0.1 mA | 25 uA sink | regulated, rail +47.2 mV |
| rectifier, ff_hot, 2.6 V, 2 mA | 25 uA sink | regulated, rail -24.8 mV, efficiency 78.7% |
| rectifier, ss_cold, 2.6 V, 2 mA | 25 uA sink | collapse, rail -969 mV |
| rectifier, ss_cold, 2.6 V, 2 mA | commit f7a1f56 | regulated, rail -23.2 mV, efficiency 80.7% |

All runs are schematic, `signoff sim` or a scratch copy of its deck with more nodes saved.

## Sequence

Both tt collapses start at the end of a full-conduction pulse, while the switch is still on and its pin falls through the rail.

- Commit d3462fa, P side (scratch rerun with internal nodes saved): STOP began to rise, and LIFT was pulled down from ON2 while DRIVE was still high, so the pull-up and the pull-down conducted together from the well. The well fell from 1.89 to 1.17 V within about 1 ns with the pin-side tie still on. The pull-up then lifted the gate only to the well (0.5 V at first), and the switch conducted 4.5 to 6.4 mA backwards from VOUT into the pin.
- Commit f7a1f56, N side (rectifier record): the well fell from 1.89 to 1.15 V within one 1.4 ns simulator step while the gate was still at 0 V and the switch current reversed from +6 to -4 mA.

In both cases the rail-side tie then came on with the pin below the rail, and VDDA supplied 11 to 14 mA for as long as the record was read, while the well stayed at 1.0 to 1.2 V and the gate followed it within 50 mV. In the f7a1f56 run the rail fell from 1.8 to 0.73 V within about 0.25 us and stayed between 0.2 and 0.8 V to the end of the run.

## Where the VDDA current goes

Not found. In the f7a1f56 record the 11 to 14 mA leaves the IP to ground: the pin currents stay balanced over each cycle and the VOUT current is 1 to 2 mA. The candidates that remain are a static fight in the gate driver of the low-well side (pull-up from the well and pull-down both on; by hand, the 100 um pull-down at 1.8 V of gate drive and 1.1 V of drain carries about 11 mA) and a path in the control blocks once VDDA has sagged. Two reruns with 0 V sources in the tie, selector, pull-up, pull-down and switch branches did not collapse, since the small change of the netlist changes the simulator's steps. A scratch probe of the core alone at tt, with the P well and gate preset to 1.1 V, VDDA and VOUT held at 1.8 V and the pins driven by 30 ohm sources, recovered within 300 ns, so the state needs the rail to sag with the rest of the circuit.

## Fix so far

- The ties no longer read the switch gate, so no tie can be held on by its own well.
- The gate driver is break-before-make, which removes the fight at turn-off seen in the d3462fa run.
- A higher minimum turn-off threshold ends a full-conduction pulse before the switch current reverses, which removes the trigger that both tt collapses shared. It is not in the committed cells: with a 25 uA sink both tt runs regulated, but ss_cold at 2.6 V and 2 mA collapsed (rail -969 mV, VDDA 1.65 mA) and the ron bench no longer holds the switch on (see the note on the ron bench), and with a 30 uA sink tt at 4.5 V and 0.1 mA collapsed. The committed cells keep the 17.5 uA sink, which regulated at ss_cold (rail -23.2 mV) and collapsed at tt at 2.6 V and 2 mA.

The state itself (well near 1.1 V, VDDA current above 10 mA) has not been shown to be impossible, so the runs above do not prove that no trigger remains. The next step is a rerun that saves device currents through `.save` of the internal model instances rather than added sources, so that a collapsing run itself is kept.
