# int2 RC at the code trimmed on int1

## Measurement

The trim bench (`python3 trim/trim.py bench`) lists int1 and int2. After the search on int1 and the AC sweep of int1's codes, it measures int2 at the chosen code from the differential transfer at 200 kHz, as for int1: once driven at the input pins (R2 C2, nominal 156.3 ns) and once driven at the references through DAC2, with side a on VREFP and side b on VREFN (Rdac2 C2, nominal 390.6 ns). The outputs are loaded by 10 kOhm to 0.6 V, the quantizer's summing network. int2_rc_error_pct is whichever of the two errors is larger in magnitude, with its sign. The bench prints the netlist source of both integrators.

## Failure

On the merged tree (commit 5535592, both integrators extracted, both banks on 35 fixed units), `signoff sim signoff/clasp_delta.toml trim --corner tt` gave:

| figure | value |
|---|---|
| code | 15 (15 codes below, 16 above) |
| int1 rc_error_pct | -0.02 % |
| int2 R2 C2 | 161.48 ns, +3.35 % |
| int2 Rdac2 C2 | 403.94 ns, +3.41 % |

int2_rc_error_pct is +3.41 %, outside the row's 3 %. Both configurations are high by nearly the same amount. R2 and Rdac2 are built of the same 62.18 um unit, so either C2 against C1 at the same code or that unit against Rin's 77.79 um unit is about 3.4 % off. The two were not separated. The row int2_rc_trimmed is in signoff/pending with this figure. The other corners and the crossings were not run with the bench.
