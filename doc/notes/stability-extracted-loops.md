# Stability loops opened in the extracted integrators

## Arrangement

benches/stability.tcl opens both op-amps inside the integrators that $SIGNOFF_NETLIST brings, so the loop gains carry the wire loads of the layout. The extracted int1 is one flat subcircuit (each transistor one instance after layout/merge_fingers.tcl), and int2 is hierarchical as long as it comes from its schematic. benches/netlist.tcl reads either form. It names every device by its instance path and every net as Magic names the nets of a flattened layout (xoa_d1 for the D1 of instance XOA), so the same search finds the devices in both forms. It then writes a copy of the integrator (int1_loops, int2_loops) with the chosen terminals moved to new nets, and brings the old and the new nets out as ports. A wrapper (int1_open, int2_open) gives both copies the same ports, which benches/stability_paths.inc connects to the probes.

| break | devices found by | new net | probe side |
|---|---|---|---|
| differential loop, side a | the MOS gated by ga (input pair) | GA_OPEN | I1A, I2A |
| differential loop, side b | the MOS gated by gb | GB_OPEN | I1B, I2B |
| output, side a | PMOS gated by xoa_d2, NMOS gated by ib, and cap_cmim from OUTP to xoa_z2, each with a terminal on OUTP | OUTP_OPEN | Y1P, Y2P |
| output, side b | PMOS gated by xoa_d1, NMOS gated by ib, and cap_cmim from OUTN to xoa_z1 | OUTN_OPEN | Y1N, Y2N |

Each search must find exactly one device, or the bench stops. The output stage and its Miller capacitor are moved away from everything else on the output (bank, reset and test switches, common-mode sense, the next stage and every wire capacitance of the extraction), which is where the schematic testbench opened the common-mode loops (stability-operating-point.md). The operating-point guesses inside the op-amps are written by the same names (`netlist::node`), so that a guess never names a node that the netlist lacks.

Every run prints the source of int1 and int2 from the lines that signoff writes into $SIGNOFF_NETLIST (`* int1, extracted by the project`). A schematic int2 has no such line, and the bench then prints "no source line".

## Failures

### Common-mode loop opened at the sense resistor

The first version moved only the output ends of the common-mode sense (the last rppd unit of each sense chain and the feedforward capacitor) to the new nets. The loop through the bank and the tail of the input pair then stayed closed inside the measurement. At tt (`signoff sim signoff/clasp_delta.toml stability --corner tt` on the working tree of commit 2d3eb89 with the bench changed) the cmfb1 loop gain rose from 535 at 1 kHz to 2186 at 100 kHz with its phase turning by 150 degrees. measure/loop.tcl refused the run (phase of -154 degrees at the peak in run mode at code 0) and reported about 419 degrees in three other cases. This is the failure that stability-operating-point.md describes for the schematic bench. The output stage is now moved instead, so both common-mode paths cross the probe.

### Operating points in HOLD and RESET

With op-amp 1 extracted, the operating point of path a converges by dynamic gmin stepping in run mode and INTEGRATE, but in HOLD or RESET, depending on where the loops are opened, gmin and source stepping both failed and ngspice fell back to a transient. On an operating-point deck of RESET alone at tt, `.options rshunt=1e8` and `.options srcsteps=100 gminsteps=100` both ended in a failed transient (timestep too small), and nodesets at the RESET values of D1 and D2 (0.76 V) changed nothing. A second `op` in the same deck, started after the transient one, converged by source stepping. Each mode of path a therefore starts with an operating point of its own (between the echo lines "MODE guess begins" and "MODE guess ends"), and only its sweeps are held to the rule that no operating point comes from a transient. ngspice runs under `stdbuf -o0` so that its notes and the echo lines stay in order in the log.
