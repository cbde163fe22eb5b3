# Stability testbench

This note is on the first testbench, at code 13. Its successor, with copies at codes 0 and 31 and op-amp 1 in every mode, keeps the same arrangement and holds (stability-codes-and-modes.md).

## Arrangement

The testbench holds two copies of the modulator path at code 13, each with its own references, bias block and input source. Path a opens op-amp 1 and loads it with a whole int2 and the quantizer. Path b opens op-amp 2 and drives it from a whole int1. Both int1 and int2 are therefore instantiated as cells, which the sign-off tool requires of a bench that lists them, while the opened op-amp of each path is the opamp1 or opamp2 subcircuit with its int1_network or int2_network.

With a static DAC, neither integrator has a DC operating point, because any current imbalance at a virtual ground integrates into a rail. A differential hold (subcircuit dchold in the testbench) sets the operating point of each integrator. Two controlled sources give the output difference and the virtual-ground difference as voltages, a 1 GH inductor joins them, and its current is fed into the two virtual grounds with opposite signs. At DC the virtual-ground difference follows the output difference, as it would through an inductor across each bank, while the common mode of the virtual grounds is left to the input and DAC resistors, as in the modulator. The inductor is about 6 TOhm at 1 kHz, against 33 MOhm for C1, so it does not change the loop gain in the swept range. The holds of the whole cells reach the virtual grounds by their hierarchical names (XI1.GA, XI2.GA).

The quantizer decision is held at V = 1 by a 0 V source on SET_N of each quantizer, so both DACs carry the differential currents of run mode.

## Loop gain

Each loop is swept twice, with a series voltage and with a shunt current at the break, and the two results are combined (Middlebrook's general feedback theorem). The differential loops are opened at the op-amp inputs. The common-mode loops are opened at the op-amp outputs, between the output stage with its Miller capacitors and everything that the output drives, including the op-amp's own sense resistors (ports SENP and SENN).

| loop | break | load |
|---|---|---|
| opamp1_run | op-amp 1 inputs, run mode | int2, quantizer, tester pins open |
| opamp1_test | op-amp 1 inputs, TEST = 1, DACEN = 0 | as above, tester pins 10 pF and 10 MOhm |
| cmfb1 | op-amp 1 outputs, common mode | as opamp1_run |
| opamp2 | op-amp 2 inputs | quantizer, driven by int1 |
| cmfb2 | op-amp 2 outputs, common mode | as opamp2 |

## Failures

A series voltage alone at the op-amp 1 inputs read a loop gain that flattened near 0 dB above 100 MHz and reached only -3.5 dB at 10 GHz. The source saw the gate capacitance of the input pair against the impedance of the network at G1A and G1B. With the combined method the loop gain falls to -22 dB at 630 MHz.

The common-mode loops were first opened between the sense node and the common-mode amplifier input. The input pair has a common-mode transconductance of about half its tail conductance, and in this kit the tail conductance stays at 30 uS to 45 uS for 80 uA at 0.3 V whatever its length (L of 1 um to 4 um, device look-up at tt and ss_cold). Through C1 that path closes a second, positive common-mode loop with a gain near one between 100 kHz and 1 MHz, which was left closed inside the measurement. The cmfb1 loop gain then turned through +180 degrees near 100 kHz and measure/loop.tcl reported about 420 degrees of margin. Opened at the outputs, both paths cross the break, and at tt the cmfb1 loop gain is 47 dB at 1 kHz with a phase of -3 degrees and falls monotonically through unity at 3.5 MHz. A 100 kOhm resistor across C2, which an earlier version used to bound int2, put the same kind of path into the cmfb2 loop at low frequency. It is now only in path a, outside every measured op-amp 2 loop.

The test-mode sweep took VDD from a vector made in the operating-point plot, which no longer existed after the first AC sweep, so TEST and the DAC1 gates kept their run values (ngspice printed "no such vector vsupply"). The value is now read from the source (@vdd[dc]) just before the change.

Without the modulator loop, each second integrator would move its references through their 10 Ohm source, and the disturbance would return to the first integrator through Rdac1. In path a, a differential 100 kOhm per side across the C2 banks bounds int2. In path b, a differential 10 kOhm per side across the C1 banks keeps that reference path below 1 % of the C2 feedback at 1 kHz. Both are resistors in parallel with the inductor of the hold.

## Operating point

The first version placed a 1 GH inductor across each bank and held the quantizer latch at its balance point with `.options noopiter`. It converged at tt and ss_cold and failed at ff_hot in the test-mode sweep (gmin and source stepping failed, and the transient operating point cannot settle against 1 GH). At the balance point V and VB both sat near VDD, so both sides of DAC1 rested on VREFP and fed about 5 uA of common-mode current into the first virtual grounds, which pulled the output common mode of op-amp 1 down by a further 5 mV to 10 mV.

The cause was found with op-amp 1 alone in unity feedback with an ideal bias: gmin and source stepping both fail there at every corner, while the same op-amp converges at once when only the differential mode is fed back and the input common mode is held at 0.6 V. Tying each input to its output at DC closes a common-mode loop through the tail conductance of the input pair (30 uS to 45 uS), which is positive and opposes the common-mode feedback. A swept supply also showed a second solution of op-amp 1 with both outputs near VDD (see opamp1-common-mode-share.md), which source stepping has to pass.

| run (signoff sim, every analysis) | tt | ss_cold | ff_hot |
|---|---|---|---|
| inductors, latch at balance, noopiter | converged | converged | failed, test mode |
| differential hold, decision held, noopiter | not run | failed | not run |
| differential hold, decision held, direct Newton | dynamic gmin | failed | dynamic gmin, source stepping twice |
| as above with `.options klu` | dynamic gmin | dynamic gmin | dynamic gmin |

The failures at ss_cold ended with NaN on XBIASA.NMIRROR during the stepping. The last row is the released state. It still depends on gmin stepping, so a change to any listed cell can move it, and the mismatch sections were run only with the row before it (tt, seeds 11 and 12, both converged).
