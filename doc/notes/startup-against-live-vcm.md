# Start-up judged against the live VCM

## Failure

The start-up row read 34 cycles at tt, ss_cold and ff_hot alike. The bench feeds VREFP and VREFN through 10 Ohm and 100 nF, ramped with the supply in 1 us, and VCM is their divider, so VCM reaches 0.5 V only about 30 cycles in. settle_cycles judged the output common mode against a fixed 0.6 V, so it measured the bench's reference filter and not the modulator.

## Fix

settle_cycles now compares each integrator's output common mode with the VCM of the same instant, read from the macro's own VCM net, and the start-up bench prints the references' settling apart as reference_settle_cycles: the clock cycles from time zero until VREFP, VREFN and VCM stay within 5 mV of their values at the end of the run. A second start-up bench, startup_quarter, powers up at +0.25 FS (0.2508 FS, off the round value) and is held to the same 64 cycles by a row of the project's own.

## Result

| corner | code | settle_cycles at 0.0103 FS | settle_cycles at +0.25 FS | reference_settle_cycles |
|---|---|---|---|---|
| tt | 13 | 20 | 21 | 75 |
| ss_cold | 4 | 35 | 32 | 75 |
| ff_hot | 24 | 18 | 22 | 75 |

`signoff sim signoff/clasp_delta.toml startup --corner C` and the same with startup_quarter, on commit 286f51d. The cycles count from the start of the 1 us supply ramp, which is 12.8 cycles long. The startup_quarter runs at ss_cold and ff_hot stopped on "timestep too small" on the bias block's nodes NREF and PGATE and finished on the Gear retry.
