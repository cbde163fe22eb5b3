# Stability at the ends of the code range and in every mode

The first stability testbench ran at code 13, op-amp 1 in run mode and with the test pins connected, while the trim chooses codes from 1 to 22 over the corners on the extracted int1, and op-amp 1's common-mode loop was measured in run mode only. The testbench of CI, benches/stability.tcl, now measures every loop at codes 0 and 31, which bound every code that the trim can choose, with op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET. As one deck it cost 5 to 9 CPU-min a corner against about 1.4 for the first deck, and was first kept outside CI because the CI run was above its time limit. Once the trim search had been made six times cheaper (simulation-speed.md) it replaced the first deck. Its paths now run as two decks (below), about 1.6 CPU-min a corner. `make stability CORNER=C` runs it at one corner.

## Modes

Each path is placed twice, once at each code. Both copies of path a share one set of control sources, which are stepped from mode to mode. Path b has its own sources and stays in run mode.

| mode | RST | CONN | TEST | DACEN | common mode of the virtual grounds at DC |
|---|---|---|---|---|---|
| run | 0 | 1 | 0 | 1 | input and DAC1 resistors |
| INTEGRATE | 0 | 1 | 1 | 0 | input resistors |
| HOLD | 0 | 0 | 1 | 0 | common-mode hold against VCM (cmhold) |
| RESET | 1 | 1 | 1 | 0 | input resistors, with the outputs through the reset switches |

In HOLD nothing in the circuit sets the common mode of the virtual grounds. 10 MOhm from each stood in for the held charge in the runs of the table below, and the common-mode hold of RESET does so now (stability-extracted-loops.md). In RESET the closed reset switches tie each input of op-amp 1 to its output, which closes the positive common-mode loop through the tail of the input pair (stability-operating-point.md), and no operating point was found at ss_cold. The deck therefore closed a common-mode hold in RESET, and later in HOLD too: a 1 GH inductor carries the common mode of the two virtual grounds against VCM. At ss_cold it carried 1.5 uA and set the virtual grounds 3 mV above the outputs, and at tt it lowered op-amp 1's RESET margin by about 1.3 degrees. Since commit e35fe67 RESET keeps the input switches closed, as the sequencer does, and the hold stays open there. Its operating point is found from the INTEGRATE point, because from the generic guesses none was found at ss_cold, not even by a transient (opamp1-cmfb-tester-load.md).

Each mode takes one pair of sweeps (series voltage, then shunt current) for the differential loops of every copy and a second pair for the common-mode loops, 16 AC sweeps a corner at 10 points a decade. Each sweep finds its own operating point, which is most of the cost: on the first sweep at tt (`rusage all`), Newton failed after 100 iterations and dynamic gmin stepping took about 1 400 more, 24 of the sweep's 25 CPU-s, and the AC points took 0.4 CPU-s. With spice3 gmin stepping, which failed, and then source stepping the same sweep found the same operating point within 1e-8 in 680 iterations; that order was tried on that one sweep only, not in every mode and at every corner, and is not used.

## Two decks

Path b's copies are needed in run mode only, but in one deck they took part in the operating point of all 16 sweeps. benches/stability.tcl now runs path a (op-amp 1, 16 sweeps) and path b (op-amp 2, 4 sweeps) as two decks from one set of subcircuits (benches/stability_paths.inc, stability_a.inc, stability_b.inc). Alone, path a's operating points converge by dynamic gmin stepping in far fewer iterations: `signoff sim signoff/clasp_delta.toml stability --corner tt,ss_cold,ff_hot` took 286 CPU-s for the three corners against 1 235 CPU-s for the one deck, and every case's margin is the same within 0.1 degree. With the Miller-capacitor fault planted in a copy of the tree (and its netlist made again), the same command read pm_opamp1 = 50.2 degrees at ff_hot, below 55 at two corners, in 272 CPU-s; as one deck, the planted fault at ss_cold had needed source stepping on every sweep and about 20 minutes in the CI run of commit afe52bd.

## Figures

Phase margins in degrees, code 0 / code 31, from `signoff sim signoff/clasp_delta.toml stability --corner tt,ss_cold,ff_hot` with this deck as benches/stability.sp on the working tree of commit 422302b (the same figures as a first run of the deck outside CI on commit 74e555f) (the extracted int1 of `make netlist` in path b, op-amp 1's own loop on its schematic subcircuit). Every case meets 55 degrees.

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| opamp1, run | 82.9 / 79.2 | 91.4 / 87.5 | 76.9 / 72.8 |
| opamp1, integrate | 84.5 / 81.8 | 91.5 / 87.8 | 79.5 / 77.0 |
| opamp1, hold | 86.0 / 84.5 | 94.1 / 92.2 | 80.0 / 78.6 |
| opamp1, reset | 76.3 / 75.2 | 86.7 / 86.5 | 72.6 / 71.5 |
| cmfb1, run | 66.8 / 66.9 | 70.5 / 70.6 | 63.3 / 63.5 |
| cmfb1, integrate | 66.3 / 66.2 | 71.3 / 71.3 | 60.2 / 60.2 |
| cmfb1, hold | 66.9 / 66.3 | 71.9 / 71.3 | 60.9 / 60.6 |
| cmfb1, reset | 65.9 / 65.8 | 71.7 / 71.7 | 59.9 / 59.9 |
| opamp2 | 98.1 / 95.1 | 108.1 / 105.5 | 91.1 / 87.8 |
| cmfb2 | 74.4 / 74.9 | 76.4 / 76.8 | 72.5 / 72.9 |
| pm_opamp1_deg (worst) | 75.2 | 86.5 | 71.5 |
| pm_cmfb1_deg (worst) | 65.8 | 70.5 | 59.9 |
| pm_opamp2_deg (worst) | 95.1 | 105.5 | 87.8 |
| pm_cmfb2_deg (worst) | 74.4 | 76.4 | 72.5 |

The worst case of op-amp 1 is RESET at code 31, and of its common-mode loop RESET at ff_hot. A first trial without the common-mode hold met 55 degrees in every case at tt and ff_hot (narrower reset switches) but found no operating point at ss_cold at code 0, nor reliably in RESET and HOLD.

The Miller-capacitor fault (tests/faults/opamp1_half_miller.patch) is caught by this deck: `signoff run signoff/clasp_delta.toml --only faults` on the same working tree planted it and read pm_opamp1 = 50.2 degrees at ff_hot, below 55 at two of the three corners (values 50.2 to 61.2 degrees). The same command also started a clean run of every row, which was stopped; the whole CI run repeats the fault check.

The two decks were later split by mode, with each mode's operating point found once and handed to its sweeps as nodesets (stability-speed.md).
