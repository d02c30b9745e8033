# Leveled runs that collapse give no drive

Two leveled runs of the drive generator at ss_cold collapsed: at 2.4 V and
1 mA the rail ended 868 mV low, and at 2.4 V and 2 mA 1,109 mV low with
1.3 mA into VDDA (`rectifier` with `typed=0`, schematic, first circuit,
`runs/drives.txt`). The leveler then pushed the amplitude to 2.20 V at
2 mA, far from any regulating drive. One typed run at tt, 2.6 V and 2 mA
collapsed the same way 11.3 us into the run (rail to 0.47 V, 1.5 mA into
VDDA). The old whole run had regulated at ss_cold, 2.4 V and 2 mA, so the
collapse depends on small differences in timing.

## Cause

This is the well-tie collapse of R5, not a fault of the testbench. A drive
taken from such a run would start every later run far off its condition.

## Fix

`benches/drives.py` gives no drive for a leveled run whose worst cycle
average in the window is more than 100 mV from 1.8 V or whose leveler
spread is above 5%, and lists it in `runs/drives.txt` as a `# none` line. A
deck at that condition then prints an error and writes no record, so its
rows fail instead of measuring from a wrong drive. After the well ties are
mended, `make drives` fills the gaps.
