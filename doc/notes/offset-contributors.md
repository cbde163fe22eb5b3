# Offset contributors of int1

## Failure

The offset row held by 0.22 mV: mean - 3 sigma of the 16 mismatch samples of mod_offset read -5.78 mV against -6 mV in the CI run of fbdd9e9.

## Split

benches/offset_split.tcl places one copy of int1 for each group of devices, in RESET with the input and DAC1 open, and gives mismatch only to that group's devices (the kit's mm_ok=0 on all others). The output difference is then op-amp 1's offset, which the modulator sees as (1 + Rin/Rdac1) = 2.25 times that at its input. The table gives the standard deviation of that input-referred figure over 40 samples at tt on the schematic int1 (`signoff sim benches/offset_split.toml offset_split --corner tt --samples 40`).

| group | devices | before | start-up gates buffered |
|---|---|---|---|
| input pair | XM1, XM2 | 1.11 mV | 1.11 mV |
| start-up pull-downs | XMS1 to XMS8 | 0.63 mV | 0.001 mV |
| common-mode share of the loads | XM5, XM6 | 0.35 mV | 0.34 mV |
| fixed loads | XM3, XM4, XMB1 | 0.30 mV | 0.29 mV |
| cross-coupled pair | XMX1, XMX2, XMXT | 0.06 mV | 0.06 mV |
| output stage, tail, bias, common-mode amplifier, switches, every other device | | under 0.01 mV | under 0.01 mV |
| all devices at once | | 1.48 mV | 1.10 mV |

Each figure is a 40-sample estimate, about 11 % uncertain at one sigma. Two runs of the buffered circuit that differed only in the number of copies, and so in the order of the draws, read 1.53 mV and 1.10 mV for all devices at once, so the root sum of the groups (1.36 mV before, 1.21 mV after) is the steadier guide. The resistors and the DAC1 switches add no offset in this split, because the input and the DAC share the virtual grounds' common mode (0.6 V), so their mismatch becomes gain error.

## Cause

The input pair is the largest contributor. The second was a fault. The start-up pull-downs XMS1 and XMS2 take their gates from SU, which rests near 0.2 V because XMS4 sinks the current of XMS3 in triode. At 0.2 V of gate drive the two 0.5 um2 devices conduct enough that their own threshold mismatch reached D1 and D2.

## Changes tried

1. Input pair at twice the area (l = 2.5 um): the pair fell to 0.79 mV and all devices to 1.19 mV. Its gate capacitance cost op-amp 1 about 10 degrees in RESET (pm_opamp1 65.3 deg at tt and 62.0 deg at ff_hot against 75.2 and 71.5 deg, stability bench on the schematic op-amp), which the loops opened on the extraction cannot spare. Not kept.
2. Pull-downs at l = 0.13 um, for their higher threshold: the start-up group fell to 0.40 mV only. Not kept.
3. Two inverters between SU and the pull-down gates (XMS5 to XMS8), which hold the gates at VSS until SU trips: the start-up group fell to 0.001 mV. Kept in op-amp 1. Op-amp 2 keeps its direct gates, since its offset is divided by int1's gain.

The offset row with the change read -3.999 mV and +3.334 mV at mean - and + 3 sigma of its 16 samples in the clean-clone CI run of commit c36e641, against -5.78 mV and +5.114 mV before, so its margin to 6 mV grew from 0.22 mV to 2.0 mV. That run also re-centred the banks and moved dc and offset to code 15, so not all of the change is the inverters'.

With the inverters, the drawn int1 passes `signoff run signoff/int1.toml` (zero DRC errors, LVS match), and the start-up bench settles in 23 cycles at tt and 30 at ss_cold (`signoff sim signoff/clasp_delta.toml startup --corner tt` and `--corner ss_cold`, on both integrators extracted).
