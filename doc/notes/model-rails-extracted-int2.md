# Output limits of the extracted int2

## Failure

With int2 simulated from its extraction, `signoff sim signoff/clasp_delta.toml model_sndr --corner ss_cold` (commit 6a60e82) stopped in the block simulations. The rails deck of int2 (reset open, hold off, DAC2 driving the output to one limit) found no operating point for the negative limit: Newton, dynamic and true gmin stepping and source stepping failed, and ngspice fell back to its transient operating point, which model/blocks.tcl refuses. It settled at -0.9297 V, against +0.9276 V for the other limit. The positive limit converged at once, also when it was solved first. Commit 06a11dc then let the two rails decks alone take the transient operating point.

## Runs

Each was the int2 rails deck of a model_sndr run at ss_cold, edited and run once with ngspice. The first four were made on commit 6a60e82, the others on commit 2b55cc4 (code 7).

| change | result |
|---|---|
| an operating point of the hold first, then the limit | the same fall-back |
| nodesets on OUTP and OUTN near the limits | the same fall-back |
| the hold faded out by a DC sweep of its weight from 1 to 0 or to 0.01 | sweep points fell back as well, also for int1 |
| the hold switched off by a step in a transient | the outputs stayed put, because the hold's 1 GH inductors keep their current |
| two operating points in a row with the hold on | the second met a singular matrix in its first iteration and went through dynamic gmin stepping, like the first |
| one operating point for each hold weight from 1 to 0 in steps of 0.02 | each needed gmin stepping, and 5 of the 51 fell back to the transient operating point |
| a DC sweep of the hold weight from 1 to 0.15 in steps of 0.005 | one point fell back, and settled at -0.928 V where its neighbours gave -0.710 V and -0.738 V |
| the same sweep with itl2 = 500 (default 50) | no point failed |
| a sweep from 1 to 0 in steps of 0.01 with itl2 = 60, 100, 200 and 500 | 4, 2, 3 and 0 points needed gmin stepping, none a transient operating point, and both limits came out as with the fall-back (-0.9297 V and +0.9276 V) |

## Cause

In these decks an operating point does not start from the solution that ngspice holds. Its first iteration meets a singular matrix, and dynamic gmin stepping then clears every node voltage before it begins, so no earlier solution carries over. Started from zero, no stepping reached the negative limit.

Within a DC sweep each point starts from the one before, but near the limit Newton converges slowly. With the output at 0.133 V the keeper PMOS of each idle bank bit (bits 3 and 4 at code 7) is off, and those bit nodes float on leakage at 0.256 V and 0.270 V. PSP103 in this kit takes unlimited Newton steps. With the default limit of 50 iterations some sweep points failed and fell back to a full operating point, and with the hold still partly on that fall-back landed on a wrong point (the table above).

## Fix

In model/blocks.tcl each limit is the last point of a DC sweep of the hold weight (vmode) from 1 to 0 in steps of 0.01, with `option itl2=1000`. The first point has the hold on, the operating point that the int1 and int2 decks already find, and the last one is the rails deck's own state, hold off. Tolerances are those of the corner header. Both rails decks, like every other block deck, now fail on "Transient op started".

| corner | code | x1_max_v | x1_min_v | x2_max_v | x2_min_v | sndr_db |
|---|---|---|---|---|---|---|
| ss_cold, before the fix (transient operating point) | 7 | 1.03557 | -1.06154 | 0.927576 | -0.929706 | 69.2985 |
| tt | 15 | 1.17705 | -1.17742 | 1.02432 | -1.02651 | 68.7031 |
| ss_cold | 7 | 1.03557 | -1.06154 | 0.927576 | -0.929706 | 69.2985 |
| ff_hot | 26 | 1.29245 | -1.29281 | 1.11539 | -1.11764 | 68.7965 |

Each row is one run of `signoff sim signoff/clasp_delta.toml model_sndr --corner CORNER` with both integrators extracted (`make netlist`), the first on commit 2b55cc4 and the others on the working tree of the fix (commit e23fa34). No block log of the three runs holds "Transient op started", and gmin stepping was needed only at the first point of each sweep. At tt and ff_hot the rails decks of those runs, run again with the former pair of operating points, converged with dynamic gmin stepping and gave the same four limits to the printed digits. The two rails decks took 45 s (int1) and 16 s (int2) of the ss_cold run, and blocks_cpu_s rose from 94.7 s to 157 s there, on a machine shared with other simulations.
