# Timestep too small in the bias block

With the trapezoidal rule, mod_trim at ss_cold and vin_fs = -0.5 stopped at 16.8 us with "timestep too small" on the bias block's node between its stacked reference devices (`xbias.nref`). The bias cell had no estimated wire loads at all, so that node had only the junction capacitance of two long devices, and the integration rang on it.

The bias cell now carries estimated wire loads like the other blocks: 5 fF to 20 fF on its internal nodes and 40 fF on the routes to the op-amps (IB1, IB2, VCM). The same run then finished with a mean error of +0.30 % FS.

## Still open

The Gear retries of the modulator runs stop on the same node. mod_trim at tt and vin_fs = +0.5 (code 10) stopped at 18.0 us on `xbias.nref` with the trapezoidal rule, on commit 60e6d5f. Two changes of its deck were run, each alone, from the same files:

| change | result |
|---|---|
| 20 fF in place of 5 fF on NREF and NMIRROR | passed 18.3 us, the end of that run; trim_sequence at ff_hot with the same loads stopped at 6.4 us on `xbias.nref` |
| `xmu=0.5` in place of 0.4 | stopped at 7.7 us, cause unrecorded |

A larger wire load only moved the failure, so it was not kept, and the retry with Gear stays.
