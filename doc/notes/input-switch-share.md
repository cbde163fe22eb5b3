# Gain error from the input and DAC1 switches

## Failure

dc_mean_trimmed at ss_cold read -0.35 % FS at +0.5 FS and +0.30 % FS at -0.5 FS, a gain error of about -0.65 %, while tt and ff_hot stayed within 0.13 % FS.

## Cause

The gain of the first integrator is the ratio of its DAC1 branch to its input branch, each a resistor in series with its switch. The input switch is a transmission gate at 0.6 V, with little overdrive on either device, and loses 2.4 times its conductance from tt to ss_cold. The DAC1 switches see about 1 V of gate drive and hardly move. Operating points of single switches at each corner, with the resistors of that corner (Rin 100.0 kOhm, 108.9 kOhm and 91.0 kOhm at tt, ss_cold and ff_hot):

| switch | tt | ss_cold | ff_hot |
|---|---|---|---|
| input, wn 10u, wp 20u, l 0.5u | 0.43 % of Rin | 1.02 % | 0.35 % |
| DAC1 PMOS, w 10u, l 0.13u | 0.35 % of Rdac1 | 0.35 % | 0.33 % |
| DAC1 NMOS, w 4u, l 0.13u | 0.28 % of Rdac1 | 0.41 % | 0.27 % |
| DAC1 share less input share, before | -0.11 % | -0.64 % | -0.05 % |

## Fix

Both switches were made a small share of their resistors, since no size makes the gate at 0.6 V track the DAC switches over corners. The input switch is now wn 30u, wp 60u (0.14 %, 0.34 % and 0.12 %), the DAC1 PMOS w 15u in two fingers (0.23 %, 0.23 %, 0.22 %) and the DAC1 NMOS w 6u in two fingers (0.19 %, 0.28 %, 0.18 %). The shares now differ by +0.07 %, -0.08 % and +0.09 % at tt, ss_cold and ff_hot. A sweep of input widths 10u to 40u, lengths 0.4u and 0.5u and DAC widths up to twice the old ones gave at best 0.07 %, with the largest devices.

The wider input switch adds junction capacitance on node RA, which grows the bias of the held-voltage trim (see trim-held-against-ac.md), and the wider DAC1 switches load the quantizer's DAC drivers by half as much again.

## Result

dc_mean_trimmed against the figures of the first cut (clean-clone CI run of commit 541a67b):

| corner | vin_fs | before | after | run |
|---|---|---|---|---|
| tt | +0.5 | -0.093 % FS | +0.052 % FS | commit ec536b6 |
| tt | -0.5 | +0.134 % FS | +0.044 % FS | commit ec536b6 |
| ss_cold | +0.5 | -0.350 % FS | -0.070 % FS | commit 905b9e9, with 0.5 pF on the bench's CLK, IBIAS, RST_N and TRIM_EN nets |
| ss_cold | -0.5 | +0.298 % FS | +0.018 % FS | commit b0ff7ca |
| ff_hot | +0.5 | -0.078 % FS | +0.034 % FS | commit ec536b6 |
| ff_hot | -0.5 | +0.072 % FS | +0.007 % FS | commit ec536b6 |

Each is `signoff sim signoff/clasp_delta.toml mod_trim --corner C --at vin_fs=V`, and every run finished on the trapezoidal rule. The +0.5 run at ss_cold on commit b0ff7ca alone stopped at 18.2 us with "timestep too small" on the bias block's node NREF under both integration methods.
