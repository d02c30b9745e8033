# Switch held off by its well still conducts

The first run for DR3 tied each switch gate to its well in a patched copy,
so that neither switch could conduct, and held the rail at 1.8 V. The
`rectifier` testbench at tt, 4.5 V and 0.1 mA (`make review-dr3`,
schematic, first circuit) then read 7.27 pC a cycle of reverse charge, and
6.53 pC a cycle flowed from the held rail into the IP.

## Cause

The selector's well fell up to 0.86 V below the rail after each falling
edge (R8). With the gate on the well, the switch saw that droop as gate
drive and conducted from the rail into its falling pin, up to 2.6 mA, and
the VOUT-side junction to the well was forward-biased as well. The patch
measured the well droop, not the reverse-charge window.

## Fix

The patched copy now holds each switch's gate and well at the higher of its
pin and VOUT with an ideal source, so that no device can conduct whatever
the selector does. The net charge then reads 0.003 pC a cycle. The same
droop in the real circuit is what the well-margin rows catch.
