# int2 RC at the code trimmed on int1

## Measurement

The trim bench (`python3 trim/trim.py bench`) lists int1 and int2. After the search on int1 and the AC sweep of int1's codes, it measures int2 at the chosen code in one AC run at 200 kHz, driven at the input pins and at the references, with DAC2 holding side a on VREFP and side b on VREFN. The outputs are loaded by 10 kOhm to 0.6 V, the quantizer's summing network. The bench prints the netlist source of both integrators and these figures:

| figure | meaning |
|---|---|
| int2_r2c2_ns, int2_r2c2_error_pct | R2 C2, against 156.3 ns |
| int2_rdac2c2_ns, int2_rdac2c2_error_pct | Rdac2 C2 with the DAC2 switch, against 390.6 ns |
| int2_rc_error_pct | the larger of the two errors in magnitude, with its sign |

## Failure

The first version took both products from the transfer between the pins, as for int1: once driven at the inputs and once at the references. On the merged tree (commit 5535592, both integrators extracted, both banks on 35 fixed units), `signoff sim signoff/clasp_delta.toml trim --corner tt` chose code 15 and read R2 C2 161.48 ns (+3.35 %) and Rdac2 C2 403.94 ns (+3.41 %), outside the row's 3 %.

## Cause

The transfer from the pins carries the op-amp's error. With a finite gain A, the imaginary part of 1/H over w is RC (1 + Re(1/A)) plus the noise gain times Im(1/A) over w, and the second term is a fixed time set by the op-amp's unity-gain frequency. Op-amp 2 has 41.4 dB of gain (1/A0 alone is 0.85 %) and a unity-gain frequency of 74.7 MHz at tt (model_sndr's block simulations, same tree), against an R2 C2 of only 156 ns, so the two terms together come to about 3 %. int1 has 63.8 dB, 89.3 MHz and 488 ns, and its AC figure agrees with its held-voltage figure within 0.14 % at tt.

## Fix

The bench now takes each element apart in a single run. 0 V sources in series with the input and reference pins give the current of each branch. R2 is the drop from the input pins to the virtual ground (GA, GB) over the input current, Rdac2 the drop from the reference pins over the DAC current, and C2 the sum of both currents over the voltage across the bank. Only the small current into the virtual ground's wiring is left out.

On the same tree and code, the new measurement gave R2 = 32.09 kOhm, Rdac2 = 79.75 kOhm and C2 = 4.816 pF, so R2 C2 = 154.52 ns (-1.11 %) and Rdac2 C2 = 384.09 ns (-1.67 %). The block simulations of model_sndr at tt read r_in2 = 32.09 kOhm, c2 = 4.806 pF and c1 = 4.826 pF at the same code.
