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

## The stop at 140.04 us at ss_cold

The 160 us deck (benches/modulator_long_run.inc) with the guard and both integrators extracted was run with ngspice at tt at code 15 and at ss_cold at code 7, side by side. At tt it finished all 160 us on the trapezoidal rule (5364 CPU-s, mean of DOUT +0.24968 FS for +0.25 FS, NREF steady at 394.35 mV). At ss_cold it stopped at 140.04 us, the rising edge 1792.5 clocks in, with every node NaN. That deck was run twice more at ss_cold, side by side, with ngspice alone on the working tree of commit 2b55cc4:

| run | result |
|---|---|
| the deck as it was, also saving v(clk_s) and both unit pulses over the whole run | the same stop after the same 267 969 time points (4624 CPU-s): the run repeats exactly |
| `.tran 0.5n 160u 139.5u 10n uic`, every node saved from 139.5 us, the kit's PSP103 and r3_cmc libraries behind the wrapper that prints instances whose terminals leave +/-2 V | the same stop |

What they show:

- The edge was crossed in short steps. The edge starts at 140.0390625 us; no step inside it was longer than 83 ps, a step ended on each guard and clock corner, and the step after the end of the edge was 3.3 ps. Over all 3585 edges of the run no step longer than 126 ps touches an edge.
- The stop came 1.41 ns after the start of the edge, in the comparator's decision. Its input (SUMA - SUMB) was about 2 mV, and the StrongARM hovered: at 1.06 ns after the edge OUTA and OUTB were both still at 0.54 V and 0.57 V, where at the decision one clock earlier they were at 0.18 V and 0.99 V by 1.03 ns. While it hovered, ngspice let the steps grow to 51, 67, 73, 88 and 106 ps. At the last accepted point, 140.040475 us, OUTA was falling through 0.34 V, OUTA_N had risen by 0.28 V in the last 74 ps step to 0.59 V, and SET_N was about to fall and flip the SR latch.
- The next step did not converge. The wrapper reports iterates of steps ending 20, 93 and 148 ps after the last accepted point, in that order in its output. On the first of them SET_N is already at 3.5 V; later iterates reach -19 V to +21 V on the output inverters (XMBUFA/B), the SR latch (XMSRA/B), the StrongARM (XMLAT*, XMPRE*, XMIN*) and the retiming latch, and on the last of them they spread to the clock buffers (CLK_COMP at 6.1 V) and end in NaN, int1's resistors included. By ngspice's source (NIiter, DCtran), a retry with a shorter step starts from the last iterates of the failed attempt, which the OSDI models take as they are, having no predictor, so every retry failed down to the minimum step.

This is a second way to the same end as the stop at 7.695 us: one step that is long against a fast switching event, and a model without Newton step limiting. Here the event is the flip of the comparator's output inverters and the SR latch after a slow decision, 0.9 ns after the clock edge ends, which no source corner marks.

### Replay of the decision

To look at the decision in seconds rather than an 80-minute run, the quantizer was simulated alone at ss_cold from 139.53125 us of that run (a bench outside the project): X2P and X2N from sources through 100 Ohm, piecewise linear through their saved values at each rising edge, VDD, VREFP and VREFN fixed at their saved values, DACEN high, 20 fF to 50 fF on its outputs, and the bench's clock with the guard. 515 ns take about 4 s. At its seventh rising edge it decided as slowly as the whole modulator had (OUTA and OUTB 0.55 V and 0.56 V at 1.07 ns). An offset added to X2P - X2N moves that decision; a wrapper around every PSP103 evaluation counted the Newton iterations of each attempted step.

| offset | worst attempted step after that edge | its Newton iterations |
|---|---|---|
| -0.4 mV to -0.2 mV | none worse than at start-up | 7 |
| 0 | 146 ps, ending 1.69 ns after the edge | 11 |
| +0.44 mV | 185 ps, ending 2.12 ns after the edge | 33 |
| +0.46 mV | 192 ps, ending 2.26 ns after the edge | 55 |
| +0.50 mV | 147 ps, ending 1.84 ns after the edge | 64 |
| +0.56 mV | 238 ps, ending 1.93 ns after the edge | 101: no convergence (ngspice's cap is 100) |
| +0.62 mV | 202 ps, ending 1.87 ns after the edge | 54 |

In 23 offsets from +0.1 mV to +0.75 mV the worst step needed 8 to 101 iterations, and in all of them some iterates left +/-1.6 V. In each the step had doubled once more while the comparator hovered and then spanned the flip. The quantizer alone came back from the attempt that did not converge (its retry, 30 ps long, converged); the whole modulator, with 1800 more nodes, had reached NaN.

With the step bounded the same offsets (+0.44 mV to +0.70 mV) gave:

| change | worst step's iterations | iterates beyond +/-1.6 V at the decision | time points |
|---|---|---|---|
| none | 26 to 101 | yes | 1 037 to 1 043 |
| largest step 50 ps for the whole run | 6 | no | 10 753 |
| largest step 100 ps for the whole run | 8 | no | 5 787 |
| 1 fF to 3 fF more on OUTA_N, OUTB_N, SET_N, RESET_N, Q and QB (wiring not in the netlist) | 11 to 37 | yes | about 1 040 |
| a source with corners every 0.2 ns from 0.8 ns to 3.2 ns after each rising edge | 7, at start-up; at most 6 at the decision | no | 1 386 to 1 397 |

The extra load on the inverters and the latch did not help. A largest step for the whole run costs five to ten times the time points. Breakpoints only where the comparator decides hold the step there to about 0.1 ns: ngspice starts each gap between corners at a tenth of it and doubles from there (12.9, 25.8, 51.6 and 103 ps, then the corner), at a third more time points in this replay, most of it the first steps after each corner.

## Fix at the decision

benches/modulator_long_run.inc adds that source (vdecide_guard), loaded only by 1 MOhm, beside the clock guard of benches/modulator.inc. It changes nothing in the circuit, and the step stays free outside the 2.4 ns after each rising edge.

With it the 160 us deck finished on the trapezoidal rule at both corners (ngspice on the working tree of 2b55cc4 with the source in place, the two runs side by side, the second half of them alone on the machine):

| corner | code | result | mean of DOUT | time points | CPU time |
|---|---|---|---|---|---|
| tt | 15 | 160 us | +0.24967 FS for +0.25 FS | 402 028 | 5823 CPU-s, against 5364 CPU-s without the source |
| ss_cold | 7 | 160 us | +0.24965 FS for +0.25 FS | 409 936 | 6248 CPU-s, against 4624 CPU-s to the stop at 140 us without it |

The source costs 9 % more CPU time at tt, and about 18 % at ss_cold by the time points. The benches of the CI run (benches/modulator.inc) do not carry it yet, because the CI run is already at the edge of its time budget (doc/cpu_time.rst). They keep the clock guard and the Gear retry of benches/modulator.tcl, and can still meet a slow decision.
