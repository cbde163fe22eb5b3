# Output limits of the extracted int2

## Failure

With int2 simulated from its extraction, `signoff sim signoff/clasp_delta.toml model_sndr --corner ss_cold` (commit 6a60e82) stopped in the block simulations. The rails deck of int2 (reset open, hold off, DAC2 driving the output to one limit) found no operating point for the negative limit: Newton, dynamic and true gmin stepping and source stepping failed, and ngspice fell back to its transient operating point, which model/blocks.tcl refuses. The positive limit converged at once, also when it was solved first.

## Runs

Each was the int2 rails deck of that run, edited and run once with ngspice.

| change | result |
|---|---|
| an operating point of the hold first, then the limit | the same fall-back |
| nodesets on OUTP and OUTN near the limits | the same fall-back |
| the hold faded out by a DC sweep of its weight from 1 to 0 or to 0.01 | sweep points fell back as well, also for int1 |
| the hold switched off by a step in a transient | the outputs stayed put, because the hold's 1 GH inductors keep their current |

The transient operating point settled at -0.9297 V, against +0.9276 V for the other limit.

## Fix

The rails decks hold no latch, so for them alone model/blocks.tcl takes the point that ngspice's transient operating point settles to, provided that it reports finishing. Every other block deck still fails on a transient operating point.
