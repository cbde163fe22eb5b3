# Operating points of the stability bench

## Failure

The stability bench at ss_cold took 18.5 minutes in the CI run of commit 06a11dc, and the same again in the check of the Miller-capacitor fault, which made the fault check 21.7 minutes of a 101-minute run. Its log showed dynamic and true gmin stepping failing and source stepping completing before every one of the 20 AC sweeps of path a, including the first sweep after the `op` that was meant as its guess.

## Cause

ngspice sets the circuit up afresh for every analysis that the control section starts (`CKTdoJob` is called with a reset, which runs `CKTunsetup` and `CKTsetup`), so every `op` and every `ac` begins its operating point from a zero solution with only the deck's nodesets. The guess operating point of each mode therefore helped no sweep. The PSP103 models have no Newton step limiting, and from zero the op-amps' operating points need source stepping at ss_cold.

## Fix

benches/stability.tcl now runs the bench in two rounds of decks side by side. The first round finds the operating point of each mode of path a (run, INTEGRATE, HOLD, RESET) and of path b, one deck each, and writes it as an ASCII raw file. `loop::nodesets` (measure/loop.tcl) turns every node voltage of that point into a nodeset. The second round runs the four sweeps of each mode in a deck with those nodesets. With every node held in the first iterations, each sweep's operating point converges in a few Newton iterations, and it is still the deck's own DC solution, because the nodesets are released before it converges. The report still refuses a transient operating point anywhere except in path a's first round, between the echo lines of its mode.

## Runs

| run | wall time | CPU time | result |
|---|---|---|---|
| `signoff sim signoff/clasp_delta.toml stability --corner ss_cold`, working tree on top of 2b55cc4 | 1.1 min | 3.3 CPU-min | every one of the 24 margins within 0.001 degree of the CI run of 06a11dc |
| the same with `--corner tt,ff_hot`, with about 18 other simulations on the 8 cores | 3.9 min | 4.6 CPU-min | pm_opamp1 66.18, pm_opamp2 79.72, pm_cmfb1 55.21, pm_cmfb2 60.23 degrees at ff_hot, as in that CI run |
| the Miller-capacitor fault (tests/faults/opamp1_half_miller.patch) in a copy of that tree, `make netlist`, then the three corners | 4.4 min | 10.2 CPU-min | pm_opamp1 from 45.31 to 53.09 degrees, missed at all three corners |

In the ss_cold run the first round needed source stepping for run mode, INTEGRATE and path b and dynamic gmin stepping for HOLD and RESET. No deck of the second round needed any stepping.
