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

The table lists every row of the specification with its limit, its figure at each corner and the source of the figure (doc/datasheet.rst explains the sources). The figures are those of `signoff run signoff/clasp_delta.toml` on commit c36e641, run by `.ci/run` in a clean clone beside ../shared (120.1 minutes on 8 cores, exit 2), in the layout that `make results` (doc/results.tcl) prints from a run's values. That run ended SIGNOFF FAIL on two rows of the project's own, int2_rc_trimmed and model_states, which were not yet in signoff/pending and now are; every row of the specification was met at every corner. The commits after c36e641 add those two pending rows and the documents, run the five model runs of model_sndr and the two decks of the stability bench side by side to shorten the CI run, and share two repeated pieces of code (the trim's AC hold, the joining of continuation lines); they were checked with single-bench runs, the unit tests and a byte comparison of the trim's decks, and not with a whole CI run. Where a row has two runs at a corner (vin_fs = +0.5 and -0.5 FS), both are given. The offset row is judged on the mean minus and plus 3 sigma of 16 mismatch samples at tt, and both are given. Each sequencer slack is the worse of the flow's slow and fast corners. The stretch row sndr_model_stretch (72 dB, above the ideal second-order loop's 70.9 dB) is missed at every corner, and is printed without gating anything. The last six rows are the project's own (start-up at +0.25 FS, one trim measurement through the whole circuit, the codes left at each end of the bank, int2's RC at the trimmed code, and the model's states against the transistors').

| row | limit | unit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| dc_mean_typ | min -0.5, max 0.5 | % FS | -0.02668 | | | transistors: int1 extracted, others schematic |
| power | max 1.3 | mW | 0.7221 | | | transistors: int1 extracted, others schematic |
| dc_mean_trimmed | min -1.0, max 1.0 | % FS | -0.001006 / -0.02866 | -0.0657 / 0.06401 | 0.01105 / 0.008761 | transistors: int1 extracted, others schematic |
| no_clipping | min 150 | mV | 371.6 / 372.8 | 271 / 262.9 | 370.4 / 378.2 | transistors: int1 extracted, others schematic |
| model_agreement | min -0.5, max 0.5 | % FS | 0.02195 / 0.07021 | 0.02453 / 0.04119 | -0.004271 / 0.04755 | model from block simulations, against transistors |
| rc_trimmed | min -3.0, max 3.0 | % | -0.01399 | 0.4742 | -0.0494 | transistors: int1 extracted, int2 schematic |
| trim_step_min | min 1.0 | % | 1.394 | 1.448 | 1.33 | transistors: int1 extracted, int2 schematic |
| trim_step_max | max 3.0 | % | 2.847 | 2.851 | 2.842 | transistors: int1 extracted, int2 schematic |
| offset | min -6.0, max 6.0 | mV | -3.999 / 3.334 | | | transistors: int1 extracted, others schematic |
| pm_opamp1 | min 55 | deg | 69.78 | 77.88 | 66.2 | transistors: int1 extracted, others schematic |
| pm_opamp2 | min 55 | deg | 100.6 | 111.4 | 93.26 | transistors: int1 extracted, others schematic |
| pm_cmfb1 | min 55 | deg | 62.13 | 67.95 | 55.17 | transistors: int1 extracted, others schematic |
| pm_cmfb2 | min 55 | deg | 72.94 | 74.64 | 71.21 | transistors: int1 extracted, others schematic |
| startup | max 64 | cycles | 23 | 30 | 17 | transistors: int1 extracted, others schematic |
| sndr_model | min 68 | dB | 69.07 | 69.13 | 69.31 | model from block simulations |
| sndr_model_stretch | min 72 (stretch) | dB | 69.07 | 69.13 | 69.31 | model from block simulations |
| sequencer_bench | max 0 | | 0 | | | RTL in Icarus, no corner |
| sequencer_reset | max 0 | | 0 | | | RTL in Icarus, no corner |
| sequencer_setup_slack | min 0 | ns | 60.82 | | | OpenROAD flow, no corner |
| sequencer_hold_slack | min 0 | ns | 0.0981 | | | OpenROAD flow, no corner |
| sequencer_route | max 0 | | 0 | | | OpenROAD flow, no corner |
| startup_quarter | max 64 | cycles | 22 | 31 | 22 | transistors: int1 extracted, others schematic |
| trim_hold_margin | min 150 | mV | 398.8 | 308 | 381.2 | transistors: int1 extracted, others schematic |
| trim_return_mean | min -1.0, max 1.0 | % FS | 0.0648 | -0.02384 | -0.01974 | transistors: int1 extracted, others schematic |
| trim_codes_margin | min 3 | codes | 15 | 7 | 5 | transistors: int1 extracted, int2 schematic |
| int2_rc_trimmed | min -3.0, max 3.0 | % | -5.675 | -5.409 | -5.51 | transistors: int1 extracted, int2 schematic |
| model_states | min -5.0, max 5.0 | % | 2.818 / 3.048 | -10.53 / 11.44 | -17.04 / 5.634 | model from block simulations, against transistors |

Each stability row is the worst of its cases: both ends of the code range (codes 0 and 31), and op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET, each loop opened inside the integrator that the netlist brings (doc/notes/stability-extracted-loops.md). int1 is the drawn core in every figure: its extracted layout, with each transistor's fingers merged (`make netlist`). int2 is drawn too (layout/int2.py) and passes `signoff run signoff/int2.toml`, but signoff/clasp_delta.toml simulates it from its schematic, because whole-modulator runs on its extraction stop on "timestep too small" (doc/notes/modulator-extracted-int2.md). The quantizer and the bias block are simulated from their schematics. The same run gave SIGNOFF PASS for `signoff run signoff/int1.toml` and `signoff run signoff/int2.toml` (zero DRC errors, LVS match, RC steps within 1 % to 3 %, each bank-bit fault caught) and for `signoff run signoff/crossed.toml` (doc/crossed_corners.rst), which trims on the extracted int1 and measures the extracted int2 at the five crossings. The Miller fault read 45.3 degrees at tt, the ELD fault 42.2 dB and the integration-count fault 15 failures, each caught. `signoff/pending` holds int2_rc_trimmed (-5.4 % to -5.7 % against the schematic int2, -1.3 % to -2.9 % on the extracted int2 at the crossings), model_states (the model's x2 off by up to 17 % at ff_hot in that run; doc/notes/model-states-corners.md gives the figures after the model's DAC leg delays and decision time, and the spread of the figure from one window to the next), and two items of the project's own: int2's extraction in the modulator runs, and 160 us runs that stop on clock edges (doc/notes/bias-long-runs.md).

After a whole `signoff run signoff/clasp_delta.toml`, `make results` prints this table from `build/signoff/clasp_delta/spec/values.csv` (`make results FORMAT=rst` for the datasheet), and `make plots` draws the plots in doc/plots/ from the run folders beside it. `RUNS=FOLDER` takes the `spec` folder of another run, and `PLOTS=` picks some of spectrum, trim_rc, modulator and loop. Both fail on a missing or garbled file. The datasheet (doc/datasheet.rst) states the trim procedure and its test time, and names the run that drew each plot: model_spectrum_tt.png, trim_rc.png, loop_opamp1_tt.png and modulator_tt.png are from the run in the table (`make plots` on its folders), and int1_layout.png is from `make layout-plot`.

## Setting up

Two commands, from the project's root on a machine with the `chip` image (ngspice 45, Icarus Verilog 13, KLayout 0.30, OpenROAD and Yosys and the `signoff` command on the PATH, the IHP SG13G2 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`):

```
make typ     # the whole modulator in ngspice at tt: bitstream mean against the input
make test    # measurement, model, sequencer, trim and netlist tests, the integrator layouts, then signoff run on signoff/int1.toml, signoff/int2.toml, signoff/clasp_delta.toml and signoff/crossed.toml
```

`make trim CORNER=ss_cold` builds the int1 layout and runs the production trim at a corner on its extracted netlist. `make layout` builds both integrator layouts, runs `signoff run signoff/int1.toml` and `signoff run signoff/int2.toml` (DRC, LVS and the RC steps of each extracted integrator at every corner) and then the trim at CORNER. `make gds` only writes build/layout/int1.gds and build/layout/int2.gds, `make netlist` also extracts them and writes build/layout/int1_merged.spice and build/layout/int2_merged.spice (signoff/clasp_delta.toml simulates the first and int2's schematic, signoff/crossed.toml and signoff/int2.toml both), and `make layout-plot` redraws doc/plots/int1_layout.png and doc/plots/int2_layout.png. `make model-sndr CORNER=ss_cold` trims int1 at the corner, runs the block simulations there and then the real-number model over 2^15 samples, and prints the SNDR. `make seq-bench`, `make seq-reset` and `make seq-flow` run the sequencer's self-checking testbench and its reset test in Icarus, and its OpenROAD flow (about two minutes on two cores). `make plots` also needs gnuplot (the Debian package gnuplot-nox), which the image lacks. `make stability CORNER=ss_cold` runs the stability bench at one corner: every loop at codes 0 and 31, op-amp 1 and its common-mode loop in every mode. `make hold` holds int1 for 100 us at ff_hot with the clock running, a record too long for CI (benches/hold.toml). `make offset-split` splits the offset of the schematic int1 by device group over 40 mismatch samples at tt (benches/offset_split.toml, doc/notes/offset-contributors.md).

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
