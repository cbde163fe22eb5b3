# Whole-modulator run on the extracted int2

## Failure

With int2 simulated from its extracted netlist, `signoff sim signoff/clasp_delta.toml mod_dc --corner tt` (working tree of 6d685fc) failed at tt. The run with the trapezoidal rule stopped with "timestep too small" at 7.695 us, a rising clock edge, and the Gear retry stopped at the same edge. Both attempts together took 589 CPU-s (`/usr/bin/time -v`), about 40 CPU-s a microsecond of simulated time against about 23 CPU-s a microsecond for the first 6 us of the deck with only int1 extracted (doc/cpu_time.rst).

## Runs

Each was run once on copies of the same run folder, code 13 unless stated.

| change | result |
|---|---|
| int2 from its schematic (cells/int2.sp of the same tree, no wire loads) | passed: mean error -0.0053 % FS, 0.722 mW, one attempt |
| code 15, the trim code at tt | stopped at 7.695 us, cause unrecorded |
| the 52 extracted capacitors under 0.01 fF of int2 removed | stopped at 7.695 us |
| the sequencer replaced by static RUN levels | stopped at 7.695 us on `xdut.xbias.nref` |
| the coupling capacitors of IB in int2 removed | stopped at 7.695 us |
| every wiring capacitor of int2 removed, its devices as extracted | passed: mean error -0.0026 % FS, 0.722 mW |
| `.options rshunt=1e9`, as in the stability testbench | stopped at 15.6 us on `xdut.xbias.nref` |
| only int2's 98 capacitors to VSS kept | stopped at 19.5 us, cause unrecorded |
| only int2's 573 coupling capacitors kept | passed: mean error -0.0052 % FS, 0.722 mW |

## Cause

The stop was not int2's. A step of 1 ns spanned the clock edge at 7.695 us because ngspice's pulse source missed the breakpoint at the end of that rise, and on that step Newton diverged in the quantizer to NaN (clock-edge-steps.md). int2's parasitics changed the time steps and the state at the edge, which decided whether the step diverged, and that is why the runs in the table came and went with them.

## Fix

The clock guard of clock-edge-steps.md. The same deck with it finished all 30.3 us on the trapezoidal rule: mean error -0.00066 % FS, 0.722 mW, 1141 CPU-s with other runs on the machine. signoff/clasp_delta.toml now gives int2 its layout key.
