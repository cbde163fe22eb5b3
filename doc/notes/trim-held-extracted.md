# Held-voltage RC of the extracted int1

## Failure

On the extracted int1, the RC from held voltages read below the AC RC at the chosen code by 1.52 % at ss_cold (code 3) and 0.46 % at tt (code 11). The schematic read -1.06 % at ss_cold at code 3, so most of the error was already there, and the layout added about 0.45 %.

## Cause

Two effects add up, and both make the held voltages larger than the charge of Vtest over Rin in 16 clocks.

The first is the reset switch drop described in trim-held-against-ac.md. With the input switches closed through RESET, the input current flows through the reset switch (wn 4u, wp 8u) and leaves its drop on C1. At ss_cold the differential output sat at -3.47 mV at the end of RESET for +Vtest, and the integration ramp extrapolated back to zero about 10 ns before the nominal start. Four times wider reset switches moved ss_cold from -1.52 % to -0.53 % on the extracted netlist and from -1.06 % to -0.01 % on the schematic.

The second exists only in the layout. The test switches are closed while int1 integrates, so ATP and ATN follow OUTP and OUTN through the integration. In channels B and C the track of ATN lay next to the track of DA, which couples 25.6 fF from ATN into DA. DA reaches GA through RDA, and the DAC1 switches are open, so ATN fed the opposite output into the virtual ground of side A and acted as a negative feedback capacitor on C1 (about 0.6 % of C1 at code 3). ATP coupled another 5 fF into RB and GB. The AC deck keeps the test switches open with the pins at AC ground, so it does not see this. With every test-pin wiring capacitor moved to VSS, the extracted netlist with the wider reset switches read -0.21 % instead of -0.53 %.

These candidates were tested and ruled out:

| candidate | run | effect on the held or AC RC at ss_cold, code 3 |
|---|---|---|
| rshunt in the AC deck | AC with rshunt 1e12 and 1e10 instead of 1e9 | 497.95 ns and 497.96 ns against 498.05 ns |
| AC frequency | AC at 20 kHz | 498.07 ns |
| op-amp gain and bandwidth | IB of 20 uA instead of 10 uA, wider reset switches | held minus AC -0.59 % against -0.53 % |
| RST against CONN timing | RST and CONN crossings at VDD/2 | integration 0.3 ns over 16 clocks, equal to the schematic |

## Fix

The reset switches XSRA and XSRB are now wn 16u, wp 32u (l 0.3u) in cells/int1.sp, which the layout follows. In layout/int1.py, ATP, ATN and their test gate get the tracks right after the supply rail in channels B and C, away from DA, DB and every other net that leads to a virtual ground. The largest test-pin wiring capacitor to GA, GB, RA, RB, DA or DB is now 1.1 fF. DRC and LVS pass (`signoff run signoff/int1.toml --only drc,lvs`), and the area is unchanged. The stability bench on the new schematic gave pm_opamp1 = 74.8 deg at ff_hot and 89.4 deg at ss_cold.

| corner | code before | held minus AC before (%) | AC RC error before (%) | code after | held minus AC after (%) | AC RC error after (%) |
|---|---|---|---|---|---|---|
| tt | 11 | -0.462 | +1.410 | 10 | +0.142 | -0.552 |
| ss_cold | 3 | -1.517 | +2.002 | 2 | -0.073 | -0.372 |
| ff_hot | | | | 21 | +0.173 | -0.305 |
| ff_rcmax_hot | | | | 1 | +0.145 | -0.710 |

The AC RC error is rc_error_pct, the error of the AC RC at the chosen code against nominal. ff_hot and the crossed corner ff_rcmax_hot (signoff/crossed.toml) were run after the fix only.

## Runs

The figures in the last table come from `signoff sim signoff/clasp_delta.toml trim --corner C --out DIR` (signoff/crossed.toml for ff_rcmax_hot) on the extracted netlist from `make netlist`. The figures before are at commit e78537c, and those after on the commit that adds this note. The single-code figures came from the held_pair and ac_rc methods of trim/trim.py on the same netlists at code 3, with the netlist or the deck edited as stated.
