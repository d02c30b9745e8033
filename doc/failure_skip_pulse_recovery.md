# Skip latch stopped deciding at a low rail

The skip latch makes each evaluation pulse from a strobe edge and a delayed
copy of it. The delay was a starved inverter whose pull-up and pull-down were
both W 0.42 um, L 8 um, into 25 fF. Below a VDDA of about 1.75 V at ss_cold
(and near 1.5 V at tt) the pull-up could no longer recharge the node within
the 37 ns low phase of the strobe. The delayed copy then stayed high, no
evaluation pulse was made, and the keeper held SKIP at its last state.

When that state was "skip", no switch turned on again and the rail stayed
down for good:

- `mismatch` at tt, 4.5 V, 0.1 mA, nominal: the rail sat at 1.418 V with SKIP
  at VDDA and FB at 0.709 V, a rail offset of -381.7 mV.
- `startup` from rest at ss_cold, 2.6 V, 1.8 kohm: the rail reached 1.80 V,
  SKIP was set at 1.816 V and stayed high while the rail fell to 1.15 V and
  the handover dropped back to passive, over and over (`function` -659 mV).

The pull-ups are now W 1 um, L 0.15 um. They only reset the node while the
strobe is low, and the pulse width is still set by the long NMOS on the
rising edge. With it the mismatch run above reads +101.5 mV (skip pulses of
about 150 pC, not a stuck latch), and the ss_cold start-up reads -96.9 mV
(`signoff sim`, schematic, with the comparator and harness fixes of the same
day). The skip bench at tt still gives a threshold of 2.05 mV and a delay of
1.21 ns.
