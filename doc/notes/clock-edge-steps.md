# Time steps across a clock edge

## Failure

Whole-modulator runs stopped on "timestep too small" at rising clock edges, under the trapezoidal rule and under Gear: long runs at tt and ss_cold between 18 us and 59 us, 5 of 35 CI runs on the trapezoidal rule, and every run on the extracted int2 at 7.695 us (bias-long-runs.md, modulator-extracted-int2.md, modulator-both-integrators-extracted.md). The node that ngspice named was a node of the bias block, and changes in the bias block, the sequencer, the options and the netlist moved the stop or left it in place without a pattern.

## Cause

The mod_dc deck at tt on both extracted integrators (code 15, working tree of commit 67915a4 with int2 given its layout key) was run to 8 us with ngspice alone, and stopped at 7.695 us every time. What was seen:

| run | result |
|---|---|
| `set ngdebug` in the start-up file | ten warnings "non-convergence, node xdut.xbias.nref is nan" before the stop |
| `itl4=100`, `gmin=1e-10`, KLU in place of Sparse, `pivrel=0.1 pivtol=1e-9` | the same stop |
| the sequencer replaced by fixed RUN levels (no XSPICE instance) | the same stop |
| every rppd replaced by an ideal resistor of its value | the same stop |
| the time points of v(clk_s) over the 8 us | at 195 of 196 edges the first step after the corner is 9 ps to 200 ps; the step tried after the corner at 7.6953125 us is 1 ns, twice the 0.5 ns edge |
| a wrapper around the kit's PSP103 library that prints every instance whose terminal voltages leave +/-2 V (built outside the project for this run) | on that 1 ns step the iterates reach -3.7 V on CLKN_LATCH and -7.0 V on CLKN_COMP in the quantizer's clock buffer, then 668 V and -7002 V on the ELD switch XMELDAN, whose residual reaches 3e63 |

Every node of the solution is NaN after that iteration, so ngspice names the first node of its list (NREF of xbias, the first instance). Every smaller step fails as well. By ngspice's source, the OSDI models take their next iterate from the last solution, now NaN, without the predictor that ngspice's own models use.

The 1 ns step comes from a breakpoint that ngspice's pulse source did not set. At each accepted corner the source sets a breakpoint at the next corner, working out the place in the period with `floor(time / PER)`. The likely path, read from ngspice's source and not traced in the running simulator, is that at 7.6953125 us the quotient rounds just below 98, so the source sees the end of the previous period and asks for a breakpoint a rounding error away, which is dropped, and the end of the rise is never set. The first step after the corner is then 0.1 of the 10 ns step before it, and it spans the whole edge. The PSP103 model in the kit has no Newton step limiting, so on that step the clock buffers' iterates overshoot by volts and the ELD switch's by kilovolts.

The stop therefore follows the arithmetic of the edge times and not a node of the circuit. That is why it stayed at 7.695 us through the changes above, moved to another edge with the clock 1 ps later, and came and went with changes that altered the step sequence.

## Fix

benches/modulator.inc adds a second pulse source, 0.25 ns ahead of the clock and loaded only by 1 MOhm. Its corners sit before and inside every clock edge, so a step can reach a clock corner only from a short one, and no step spans an edge when either source misses a breakpoint.

With it, the same 8 us deck ran through 7.695 us (14 184 time points against 11 603 to the stop, 264 CPU-s), and the largest step from any clock corner in the 8 us was 129 ps, during the supply ramp.

mod_trim at tt, where both runs had stopped before, then finished both runs on the trapezoidal rule (`signoff sim signoff/clasp_delta.toml mod_trim --corner tt` on the working tree of e3fda9b, attempts = 1 at +0.5 and -0.5 FS), and so did mod_trim at ff_hot on commit d8443b7.

## Still open

The 160 us deck (benches/modulator_long_run.inc) with the guard and both integrators extracted was run with ngspice at tt at code 15 and at ss_cold at code 7, side by side. At tt it finished all 160 us on the trapezoidal rule (5364 CPU-s, mean of DOUT +0.24968 FS for +0.25 FS, NREF steady at 394.35 mV). At ss_cold it stopped at 140.04 us, the rising edge 1792.5 clocks in, again with every node NaN. It saves only a few vectors, so the steps before that stop are not known. The guard makes the stops rarer without ruling them out, and the Gear retry of benches/modulator.tcl stays.
