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

Not found. The stop is the bias block's, on its node between the stacked reference devices (bias-internal-nodes.md), which earlier runs had shown to move with small changes elsewhere. Here it did not move with the code, the smallest capacitors, IB's coupling or the sequencer. The run finished once int2's capacitors to VSS were left out, and stopped later once its coupling capacitors were left out, so the stop follows int2's parasitics as a whole rather than one net of the layout.

## Fix

None yet. The rows of mod_dc stand in signoff/pending.
