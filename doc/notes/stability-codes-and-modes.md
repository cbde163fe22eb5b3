# Stability at the ends of the code range and in every mode

The stability testbench runs at code 13, while the trim chooses code 4 at ss_cold and 24 at ff_hot, and it measures op-amp 1's common-mode loop in run mode only. A version of the deck that swept codes at both ends of the range, and op-amp 1 in run, RESET, INTEGRATE and HOLD, was tried and is not in use.

## What it gave

Each code drove the code pins of both paths from sources, path b kept its own run-mode controls, and in HOLD 10 MOhm from each virtual ground to VCM stood in for the held charge (with 1 GOhm the operating point settled with the virtual grounds at 0.43 V). Phase margins in degrees:

| loop | tt, code 0 | tt, code 31 | ff_hot, code 1 | ff_hot, code 31 |
|---|---|---|---|---|
| op-amp 1, run | 80.3 | 76.5 | 74.2 | 70.1 |
| op-amp 1, INTEGRATE | 82.8 | 79.9 | 78.1 | 75.5 |
| op-amp 1, HOLD | 83.9 | 82.1 | 78.4 | 76.8 |
| op-amp 1, RESET | 72.2 | 74.1 | 66.7 | 67.3 |
| op-amp 1 common mode, run | 66.3 | 66.4 | 63.0 | 63.2 |
| op-amp 1 common mode, INTEGRATE | 66.3 | 66.2 | 60.5 | 60.5 |
| op-amp 1 common mode, HOLD | 67.0 | 66.9 | 61.2 | 61.2 |
| op-amp 1 common mode, RESET | 66.5 | 66.4 | 60.6 | 60.6 |
| op-amp 2 | | | 91.0 | 87.8 |
| op-amp 2 common mode | | | 72.5 | 72.9 |

Every case meets 55 degrees. RESET, where the reset switches close the loop at unity feedback, is the worst mode for op-amp 1, and INTEGRATE, with the test pins on, for its common-mode loop. At tt the op-amp 2 loops were swept after op-amp 1's RESET and met an operating point at which their loop gain never reached 1. Swept first, with path a in run mode, they read 105.5 to 108.0 degrees at ss_cold.

## Why it is not in use

At ss_cold the operating points did not converge reliably. No operating point was found at code 0, from scratch or from code 8. At code 1 it converged in one run and not in the next, after a change of sweep order, and RESET and HOLD failed at both ends of the range in most orders, because the reset switches tie each input of op-amp 1 to its output at DC, which closes the positive common-mode loop through the input pair's tail that doc/notes/stability-operating-point.md describes. Stepping the switch gates from one mode to the next in sixths of the supply reached INTEGRATE and then stalled in HOLD. A deck that fails at a corner would leave the locked phase-margin rows unmeasured there, so the testbench stays at code 13 in run and INTEGRATE mode.

## Runs

`signoff sim signoff/clasp_delta.toml stability --corner C` on the trial deck, at tt with codes 0 and 31 and at ff_hot with codes 1 and 31 (7.5 CPU-min, against 1.4 for the deck in use). The ss_cold runs failed as described.
