# Stability loops opened in the extracted integrators

## Arrangement

benches/stability.tcl opens both op-amps inside the integrators that $SIGNOFF_NETLIST brings, so the loop gains carry the wire loads of the layout. The extracted int1 is one flat subcircuit (each transistor one instance after layout/merge_fingers.tcl), and int2 is hierarchical as long as it comes from its schematic. benches/netlist.tcl reads either form. It names every device by its instance path and every net as Magic names the nets of a flattened layout (xoa_d1 for the D1 of instance XOA), so the same search finds the devices in both forms. It then writes a copy of the integrator (int1_loops, int2_loops) with the chosen terminals moved to new nets, and brings the old and the new nets out as ports. A wrapper (int1_open, int2_open) gives both copies the same ports, which benches/stability_paths.inc connects to the probes.

| break | devices found by | new net | probe side |
|---|---|---|---|
| differential loop, side a | the MOS gated by ga (input pair) | GA_OPEN | I1A, I2A |
| differential loop, side b | the MOS gated by gb | GB_OPEN | I1B, I2B |
| output, side a | PMOS gated by xoa_d2, NMOS gated by ib, and cap_cmim from OUTP to xoa_z2, each with a terminal on OUTP | OUTP_OPEN | Y1P, Y2P |
| output, side b | PMOS gated by xoa_d1, NMOS gated by ib, and cap_cmim from OUTN to xoa_z1 | OUTN_OPEN | Y1N, Y2N |

Each search must find exactly one device, or the bench stops. The same code runs on the extracted int1 and int2 and on the schematic int2 (tests/netlist.test holds one small amplifier in both forms). The output stage and its Miller capacitor are moved away from everything else on the output (bank, reset and test switches, common-mode sense, the next stage and every wire capacitance of the extraction), which is where the schematic testbench opened the common-mode loops (stability-operating-point.md). The operating-point guesses inside the op-amps are written by the same names (`netlist::node`), so that a guess never names a node that the netlist lacks.

Every run prints the source of int1 and int2 from the lines that signoff writes into $SIGNOFF_NETLIST (`* int1, extracted by the project`). A schematic int2 has no such line, and the bench then prints "no source line".

## Failures

### Common-mode loop opened at the sense resistor

The first version moved only the output ends of the common-mode sense (the last rppd unit of each sense chain and the feedforward capacitor) to the new nets. The loop through the bank and the tail of the input pair then stayed closed inside the measurement. At tt (`signoff sim signoff/clasp_delta.toml stability --corner tt` on the working tree of commit 2d3eb89 with the bench changed) the cmfb1 loop gain rose from 535 at 1 kHz to 2186 at 100 kHz with its phase turning by 150 degrees. measure/loop.tcl refused the run (phase of -154 degrees at the peak in run mode at code 0) and reported about 419 degrees in three other cases. This is the failure that stability-operating-point.md describes for the schematic bench. The output stage is now moved instead, so both common-mode paths cross the probe.

### Virtual grounds in HOLD

In HOLD nothing in the circuit sets the common mode of the virtual grounds, and the bench stood in for the held charge with 10 MOhm from each virtual ground to VCM. The deck also puts 1 nS (`.options rshunt=1e9`) from every node to ground, which the extracted int1 needs for its operating point (stability-extracted-int1.md). With both integrators extracted, the first run at tt read pm_cmfb1 = 9.7 degrees, in HOLD at code 31 only, against 59.5 degrees at code 0 and 62 to 64 degrees in the other modes. An operating point of HOLD alone gave virtual grounds at 0.397 V (code 0) and 0.322 V (code 31) instead of 0.6 V, the tail of op-amp 1 at 0.151 V and 0.091 V, and its start-up node at 0.12 V and 0.31 V, so the start-up devices were pulling on the first stage. In HOLD the common-mode hold of RESET (cmhold, 1 GH against VCM, open at every swept frequency) now replaces the two resistors, and the same run read 63.2 degrees at both codes.

### Operating points in HOLD and RESET

Before int2 was extracted and before the common-mode hold took over HOLD, path a with op-amp 1 extracted found its operating points by dynamic gmin stepping in run mode and INTEGRATE, but in RESET (loops opened at the sense resistors) or in HOLD (loops opened at the output stage) gmin and source stepping both failed and ngspice fell back to a transient, which the report refuses. On an operating-point deck of RESET alone at tt, `.options rshunt=1e8` and `.options srcsteps=100 gminsteps=100` both ended in a failed transient (timestep too small), and nodesets at the RESET values of D1 and D2 (0.76 V) changed nothing. A second `op` in the same deck, started after the transient one, converged by source stepping. Each mode of path a therefore starts with an operating point of its own (between the echo lines "MODE guess begins" and "MODE guess ends"), which may come from a transient, and only the sweeps are held to the rule that no operating point comes from a transient. ngspice runs under `stdbuf -o0 -e0`, so that its notes and the echo lines stay in order in the log. With both integrators extracted and the common-mode hold in HOLD, no guess and no sweep needed a transient at tt, ss_cold or ff_hot.

## Figures

Phase margins in degrees, code 0 / code 31, from `signoff sim signoff/clasp_delta.toml stability --corner C` (ff_hot with `--out build/signoff/stability_ff_hot`) on the working tree of commit 326f013, int1 and int2 both extracted (`make netlist` after the merge of branch int2-layout), the quantizer and the bias block from their schematics. Every operating point, guesses included, was found by dynamic gmin stepping at tt and ss_cold and by source stepping at ff_hot, none by a transient. Every case meets 55 degrees. The least margin is op-amp 1's common-mode loop in RESET at ff_hot, 55.3 degrees, against 59.9 degrees in the runs of stability-codes-and-modes.md, which opened op-amp 1 in the schematic int1 without the wire loads of either extraction.

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| opamp1, run | 77.5 / 73.6 | 85.3 / 80.9 | 72.1 / 67.6 |
| opamp1, integrate | 81.2 / 78.0 | 86.4 / 82.0 | 77.2 / 74.2 |
| opamp1, hold | 81.4 / 79.3 | 87.1 / 84.2 | 76.7 / 74.9 |
| opamp1, reset | 70.8 / 69.9 | 78.0 / 78.8 | 68.2 / 67.0 |
| cmfb1, run | 63.9 / 64.1 | 68.0 / 68.2 | 59.7 / 59.9 |
| cmfb1, integrate | 62.7 / 62.7 | 68.9 / 68.9 | 55.8 / 55.8 |
| cmfb1, hold | 63.2 / 63.2 | 69.4 / 69.4 | 56.2 / 56.3 |
| cmfb1, reset | 62.2 / 62.2 | 69.1 / 69.2 | 55.3 / 55.4 |
| opamp2 | 89.2 / 86.6 | 98.0 / 96.0 | 82.7 / 79.7 |
| cmfb2 | 62.8 / 63.5 | 64.5 / 65.1 | 60.2 / 61.0 |
| pm_opamp1_deg (worst) | 69.9 | 78.0 | 67.0 |
| pm_cmfb1_deg (worst) | 62.2 | 68.0 | 55.3 |
| pm_opamp2_deg (worst) | 86.6 | 96.0 | 79.7 |
| pm_cmfb2_deg (worst) | 62.8 | 64.5 | 60.2 |

The Miller-capacitor fault (tests/faults/opamp1_half_miller.patch, unchanged) was applied to a copy of the same tree, its netlist made again (`make netlist`, Miller capacitors of 28.28 um in the extraction), and `signoff sim signoff/clasp_delta.toml stability --corner ff_hot` in the copy read pm_opamp1 = 45.4 degrees (run mode, code 31), below 55. pm_cmfb1 fell to 45.2 degrees there too.

The crossed corners of signoff/crossed.toml were run the same way (`signoff sim signoff/crossed.toml stability --corner C --out build/signoff/stability_C`, same tree). Every case meets 55 degrees and no operating point came from a transient, so HOLD at ff_lowv_hot, which had failed on the schematic op-amp 1 with 10 MOhm in HOLD (doc/crossed_corners.rst), now solves by source stepping:

| crossing | pm_opamp1_deg | pm_cmfb1_deg | pm_opamp2_deg | pm_cmfb2_deg |
|---|---|---|---|---|
| ff_lowv_hot | 71.6 | 65.0 | 84.4 | 64.1 |
| ss_highv_cold | 57.6 | 58.1 | 90.9 | 61.1 |
| ss_rcmin_cold | 65.3 | 61.2 | 84.8 | 59.4 |
| ff_rcmax_hot | 75.9 | 61.4 | 89.3 | 65.0 |
| ss_rcmax_hot | 75.2 | 69.8 | 88.0 | 66.5 |
