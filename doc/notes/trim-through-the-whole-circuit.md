# A trim measurement through the whole circuit

TRIM_EN was low in every whole-circuit bench, so the quantizer's DAC1 gating, the second integrator while x1 is held, and the return to RUN had run only in the RTL and in int1 alone.

## Bench

trim_sequence first runs the trim search on int1 at its corner, as production does, and takes the visited code with the widest held pair, which is the one with the lowest RC and so the largest held x1. The whole circuit then powers up from 0 V at that code with the tester's +Vtest (0.1 FS) at the input. TRIM_EN is high from clock 48 to clock 106, which gives 34 clocks of HOLD, and the run ends 192 clocks after it. The bench prints x1 five clocks into HOLD, where the tester reads it, the rail margins of x1 and x2 over the whole HOLD, and the mean over 128 bits that start 64 clocks after HELD falls.

The mean's window is read an eighth of a period after the falling clock edges that bound it, so it takes in an eighth of a bit more or less at each end. Over 128 bits that can move the mean by up to 0.2 % FS, against 0.08 % FS over the 320 bits of the specification's rows.

## Result

| corner | code | held x1 | x2 margin in HOLD | x1 margin in HOLD | mean error after the return |
|---|---|---|---|---|---|
| tt | 8 | -0.280 V | 404 mV | 450 mV | +0.160 % FS |
| ss_cold | 4 | -0.258 V | 325 mV | 352 mV | +0.099 % FS |
| ff_hot | 16 | -0.292 V | 386 mV | 445 mV | +0.082 % FS |

`signoff sim signoff/clasp_delta.toml trim_sequence --corner C` on commit 286f51d.
