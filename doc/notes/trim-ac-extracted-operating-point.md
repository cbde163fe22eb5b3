# AC operating point of the extracted int1 at ss_cold

## Failure

The first run of the steps bench on the extracted int1 at ss_cold printed step_min_pct = -97.4 and step_max_pct = 4172. Codes 3, 8, 9, 12 and 16 gave an RC of 19 us to 23 us against 465 ns to 824 ns at the other codes. The same bench passed at tt and ff_hot.

## Cause

At those codes Newton, gmin stepping and source stepping all failed, and ngspice went on with a transient operating point, which it reports only as a note on stderr. A transient start sees the 1 F input capacitors of the AC deck uncharged, so INP and INN sat at 63 mV, the input pair was off and the AC sweep measured an integrator with almost no gain.

## Fix

The AC deck in trim/trim.py sets `.options rshunt=1e9` (1 nS from every node to ground), with which the operating point of code 3 converged with INP and INN at 0.59995 V. The procedure now also refuses an AC run in which ngspice started a transient operating point, so such a code fails the bench instead of printing a figure.
