# clasp-delta

clasp-delta is a hard macro for the low-IF receiver of a sub-GHz radio on IHP SG13G2. It is a second-order continuous-time delta-sigma modulator with a cascade of integrators and feedback (CIFB), a single-bit quantizer and NRZ resistor DACs. It digitises a 100 kHz channel at a 12.8 MHz clock (OSR 64) with 1 V peak differential full scale, from a 1.08 V to 1.32 V supply over -40 C to 85 C. Its integrating capacitors are binary banks, trimmed in production by the macro's own sequencer and a Python procedure, so that the loop coefficients hold although the poly resistors and MIM capacitors spread independently.

```
            +-------------------- DAC1 (80k) <----------+---------------+
            |                                           |               |
 INP/INN --Rin 100k--[sw]--+--[op-amp 1]--+--R2 32k--+--[op-amp 2]--+--10k--+--[StrongARM]--[SR latch]--[retiming latch]--+--> DOUT
                           |     C1 bank  |  x1      |    C2 bank   |  x2   |   rising edge                falling edge   |
                           +----reset-----+          +<-- DAC2 80k--+       +<-- ELD DAC 110k <-------------------------+
                                          +--test switches--> ATP/ATN
 CLK, RST_N, TRIM_EN --> trim sequencer (SystemVerilog) --> reset, test, input and DAC1 switches, HELD
 CODE[4:0] --> both banks          IBIAS --> bias --> both op-amps          VREFP/VREFN --> VCM divider
```

## Results

The table lists every row of the specification with its limit, its figure at each corner and the source of the figure (doc/datasheet.rst explains the sources). The figures are those of `signoff run signoff/clasp_delta.toml` on commit ddf56ed, run by `.ci/run` in a clean clone beside ../shared (54.1 minutes on 8 cores, exit 0), in the layout that `make results` (doc/results.tcl) prints from a run's values. The run met every row of the specification at every corner with the test pins loaded by the tester's 10 pF and 10 MOhm, and ended SIGNOFF OPEN, on model_states alone, which stands in signoff/pending. With a lighter tester, 0.1 pF on ATP and ATN, op-amp 1 in RESET at ff_hot has 54.6 degrees, below the 55 of pm_opamp1; no row runs that load, and it stands in signoff/pending as pm_opamp1_light_tester (doc/notes/opamp1-cmfb-tester-load.md). Where a row has two runs at a corner (vin_fs = +0.5 and -0.5 FS), both are given. The offset row is judged on the mean minus and plus 3 sigma of 16 mismatch samples at tt, and both are given. Each sequencer slack is the worse of the flow's slow and fast corners. The stretch row sndr_model_stretch (72 dB, above the ideal second-order loop's 70.9 dB) is missed at every corner, and is printed without gating anything. The last six rows are the project's own (one trim measurement through the whole circuit, start-up at +0.25 FS, the codes left at each end of the bank, int2's RC at the trimmed code, and the model's states against the transistors').

| row | limit | unit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| dc_mean_typ | min -0.5, max 0.5 | % FS | -0.000677 | | | transistors: int1 and int2 extracted, others schematic |
| power | max 1.3 | mW | 0.7223 | | | transistors: int1 and int2 extracted, others schematic |
| dc_mean_trimmed | min -1.0, max 1.0 | % FS | -0.0001436 / -0.0005709 | -0.06731 / 0.03369 | 0.0199 / 0.01049 | transistors: int1 and int2 extracted, others schematic |
| no_clipping | min 150 | mV | 404.5 / 381 | 285.5 / 264.7 | 381.5 / 370.7 | transistors: int1 and int2 extracted, others schematic |
| model_agreement | min -0.5, max 0.5 | % FS | 0.007071 / 0.0009335 | -0.03356 / 0.02795 | -0.05995 / 0.006337 | model from block simulations, against transistors |
| rc_trimmed | min -3.0, max 3.0 | % | -0.01475 | 0.4734 | -0.0501 | transistors: int1 and int2 extracted |
| trim_step_min | min 1.0 | % | 1.394 | 1.448 | 1.33 | transistors: int1 and int2 extracted |
| trim_step_max | max 3.0 | % | 2.847 | 2.851 | 2.842 | transistors: int1 and int2 extracted |
| offset | min -6.0, max 6.0 | mV | -4.424 / 3.422 | | | transistors: int1 and int2 extracted, others schematic |
| pm_opamp1 | min 55 | deg | 65.42 | 73.94 | 59.16 | transistors: int1 and int2 extracted, others schematic |
| pm_opamp2 | min 55 | deg | 86.6 | 95.96 | 79.72 | transistors: int1 and int2 extracted, others schematic |
| pm_cmfb1 | min 55 | deg | 63.95 | 68.01 | 59.85 | transistors: int1 and int2 extracted, others schematic |
| pm_cmfb2 | min 55 | deg | 62.8 | 64.47 | 60.23 | transistors: int1 and int2 extracted, others schematic |
| startup | max 64 | cycles | 23 | 27 | 18 | transistors: int1 and int2 extracted, others schematic |
| sndr_model | min 68 | dB | 68.88 | 69.31 | 68.82 | model from block simulations |
| sndr_model_stretch | min 72 (stretch) | dB | 68.88 | 69.31 | 68.82 | model from block simulations |
| sequencer_bench | max 0 | | 0 | | | RTL in Icarus, no corner |
| sequencer_reset | max 0 | | 0 | | | RTL in Icarus, no corner |
| sequencer_setup_slack | min 0 | ns | 60.82 | | | OpenROAD flow, no corner |
| sequencer_hold_slack | min 0 | ns | 0.0981 | | | OpenROAD flow, no corner |
| sequencer_route | max 0 | | 0 | | | OpenROAD flow, no corner |
| trim_hold_margin | min 150 | mV | 392.6 | 317.2 | 386.7 | transistors: int1 and int2 extracted, others schematic |
| trim_return_mean | min -1.0, max 1.0 | % FS | 0.0001529 | 0.06889 | -0.003156 | transistors: int1 and int2 extracted, others schematic |
| startup_quarter | max 64 | cycles | 22 | 34 | 22 | transistors: int1 and int2 extracted, others schematic |
| trim_codes_margin | min 3 | codes | 15 | 7 | 5 | transistors: int1 and int2 extracted |
| int2_rc_trimmed | min -3.0, max 3.0 | % | -1.668 | -1.648 | -1.586 | transistors: int1 and int2 extracted |
| model_states | min -5.0, max 5.0 | % | 27.85 / -8.467 | 13.97 / -16.43 | 5.956 / -2.682 | model from block simulations, against transistors |

Each stability row is the worst of its cases: both ends of the code range (codes 0 and 31), and op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET as the sequencer sets the switches, each loop opened inside the integrator that the netlist brings (doc/notes/stability-extracted-loops.md). int1 and int2 are the drawn cores in every transistor figure: their extracted layouts, with each transistor's fingers merged (`make netlist`). The quantizer and the bias block are simulated from their schematics. The same run gave SIGNOFF PASS for `signoff run signoff/int1.toml`, `signoff run signoff/int2.toml` and `signoff run signoff/crossed.toml`. The crossed configuration holds the reset sweep and the trim at six crossings of the ranges, and the four stability rows at ff_cold (ff, 1.32 V, -40 C), where op-amp 1's common-mode loop crosses highest: 62.17 degrees for op-amp 1, 85.40 for op-amp 2, 59.02 for op-amp 1's common-mode loop and 57.88 for op-amp 2's (doc/crossed_corners.rst). The Miller fault read 38.7 to 51.3 degrees for pm_opamp1 over tt, ss_cold and ff_hot, the ELD fault 41.9 dB and the integration-count fault 15 failures, each caught, and the fault check took 4.1 minutes. Every whole-modulator run carries a guard pulse beside the bench's clock, because single time steps across a clock edge caused "timestep too small" stops (doc/notes/clock-edge-steps.md). 1 of the 32 modulator runs needed the Gear retry (trim_sequence at ss_cold, at 22.7 us). `signoff/pending` holds model_states, which cannot be resolved in one 320-clock window because the loop wanders between bit patterns at +/-0.5 FS (doc/notes/model-states-corners.md), decision_steps_ci: the 160 us runs at tt and ss_cold finish on the trapezoidal rule with a breakpoint source over the comparator's decision, which the CI benches do not carry yet for its CPU cost (doc/notes/clock-edge-steps.md), ci_time, and pm_opamp1_light_tester (above). The model's output-limit decks reach each limit by a DC sweep that fades the integrator's hold out, so every block deck refuses ngspice's transient operating point (doc/notes/model-rails-extracted-int2.md).

After a whole `signoff run signoff/clasp_delta.toml`, `make results` prints this table from `build/signoff/clasp_delta/spec/values.csv` (`make results FORMAT=rst` for the datasheet), and `make plots` draws the plots in doc/plots/ from the run folders beside it. `RUNS=FOLDER` takes the `spec` folder of another run, and `PLOTS=` picks some of spectrum, trim_rc, modulator and loop. Both fail on a missing or garbled file. The datasheet (doc/datasheet.rst) states the trim procedure and its test time, and names the run that drew each plot: model_spectrum_tt.png, trim_rc.png, loop_opamp1_tt.png and modulator_tt.png are from the clean-clone CI run of commit 06a11dc (`make plots` on its folders, both integrators extracted), and int1_layout.png and int2_layout.png are from `make layout-plot`.

## Setting up

Two commands, from the project's root on a machine with the `chip` image (ngspice 45, Icarus Verilog 13, KLayout 0.30, OpenROAD and Yosys and the `signoff` command on the PATH, the IHP SG13G2 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`):

```
make typ     # the whole modulator in ngspice at tt: bitstream mean against the input
make test    # measurement, model, sequencer, trim and netlist tests, the integrator layouts, then signoff run on signoff/int1.toml, signoff/int2.toml, signoff/clasp_delta.toml and signoff/crossed.toml
```

`make trim CORNER=ss_cold` builds the int1 layout and runs the production trim at a corner on its extracted netlist. `make layout` builds both integrator layouts, runs `signoff run signoff/int1.toml` and `signoff run signoff/int2.toml` (DRC, LVS and the RC steps of each extracted integrator at every corner) and then the trim at CORNER. `make gds` only writes build/layout/int1.gds and build/layout/int2.gds, `make netlist` also extracts them and writes build/layout/int1_merged.spice and build/layout/int2_merged.spice, which signoff/clasp_delta.toml, signoff/crossed.toml and signoff/int2.toml simulate, and `make layout-plot` redraws doc/plots/int1_layout.png and doc/plots/int2_layout.png. `make model-sndr CORNER=ss_cold` trims int1 at the corner, runs the block simulations there and then the real-number model over 2^15 samples, and prints the SNDR. `make seq-bench`, `make seq-reset` and `make seq-flow` run the sequencer's self-checking testbench and its reset test in Icarus, and its OpenROAD flow (about two minutes on two cores). `make plots` also needs gnuplot (the Debian package gnuplot-nox). `make stability CORNER=ss_cold` runs the stability bench at one corner: every loop at codes 0 and 31, op-amp 1 and its common-mode loop in every mode. `make hold` holds int1 for 100 us at ff_hot with the clock running, a record too long for CI (benches/hold.toml). `make offset-split` splits the offset of the schematic int1 by device group over 40 mismatch samples at tt (benches/offset_split.toml, doc/notes/offset-contributors.md).

## Sign-off

The project needs the `signoff` command, which runs every bench at the locked corners (tt; ss at 1.08 V and -40 C with the largest RC; ff at 1.32 V and 85 C with the smallest), the mismatch samples and the planted faults, and holds each figure to the specification's limits in `signoff/clasp_delta.limits.toml`, an exact copy of the locked file. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make test` prints.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: int1, int2, quantizer, bias, the sequencer's wrapper and the top-level wiring |
| layout/ | the int1 and int2 layouts in KLayout Python from the PDK's PCells, the drawing helpers that they share (layout/draw.py: device rows, channel wiring, the capacitor banks, pins), and the finger merge of the extracted netlists |
| rtl/ | the trim sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking testbench and reset test, and the Tcl command that runs them |
| flow/ | the sequencer through the stock OpenROAD flow: configuration, constraints and the script that reads its slack and routing |
| model/ | the real-number model of the loop in SystemVerilog, its block simulations and the steps that the benches share to run it |
| trim/ | the production trim procedure |
| benches/ | the stability bench (benches/stability.tcl with its decks: both ends of the code range, op-amp 1 in every mode), benches/modulator.tcl with its deck includes for mod_dc, mod_trim, mod_offset, startup, startup_quarter and trim_sequence, benches/model_sndr.tcl, and the long hold record |
| measure/ | measurement code in Tcl (mean, rail margin, power, phase margin, start-up, SNDR) |
| signoff/ | the configurations (the modulator, the drawn int1 and int2, and the crossed corners), the locked limits and the pending list |
| tests/ | tcltest and unittest suites, planted faults |
| doc/ | datasheet, design review, CPU time, design notes, the results table and plot generators, and the plots |
