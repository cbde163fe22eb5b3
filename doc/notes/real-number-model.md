# Real-number model

## Loop

model/clasp_delta.sv is the loop of the architecture in differential volts, run in Icarus (`iverilog -g2012`, `vvp`). Each integrator is an active-RC stage. Its virtual ground g and output x follow

    C (g - x)' = I - G g,    tau x' = -x - A (g - vos),    tau = A / (2 pi GBW)

where I is the differential current that the input and DAC resistors would drive into a grounded virtual ground, and G is their conductance. The DAC legs of the two sides take their own resistance (the VREFP leg through its PMOS switch, the VREFN leg through its NMOS switch). Both equations are stepped together by backward Euler, 128 steps a clock, which stays stable for any gain and GBW. int2 takes x1 as its input. The comparator compares the summing network's differential (10 kOhm from x2 and the ELD leg of each side at its reference) with its offset, on x2 as it stood t_decide after each rising clock edge (before it, where t_decide is negative). The retiming latch passes the bit at the falling edge, or when the comparator is done if that is later, and each DAC follows its driver delay and its leg delay after that. DAC levels are VREFP and VREFN of the corner.

The input-referred noise of each integrator is drawn once a clock from a seeded normal sequence, with sigma^2 = S / (2 T) for the one-sided density S, and added to its input. ngspice has no periodic noise analysis and its devices are silent in transient, so this noise is an estimate from .noise of each integrator in its hold, averaged over 1 kHz to 100 kHz.

Every clock the model writes one line: the decision, and x1 an eighth of a clock after the falling edge that starts its DAC pulse. The mean of model/model.tcl is taken over the window of measure/modulator.tcl (the 320 bits after 64 cycles, corrected by the change of x1 with the model's own Rin C1, r_in1_ohm times c1_f).

Each state is held between the output limits of its integrator. A step that would take x past a limit leaves x at the limit and moves g by the difference, so that the charge of the capacitor is kept, and the model counts the clocks in which each state touched a limit (x1_rail_clocks, x2_rail_clocks). With +states=FILE the model also writes the time, x1 and x2 after every step.

## Parameters

The model reads nothing but its parameter file, which the benches write from what model/blocks.tcl prints, and the run settings on its command line (input, cycles, steps, seed). The bench's input source resistance (100 Ohm a side) is added to r_in1.

| parameter | block simulation |
|---|---|
| r_in1_ohm, r_dac1_high_ohm, r_dac1_low_ohm | int1 (extracted) at an operating point in RESET, inputs 0.1 V apart, DAC side A at VREFP and side B at VREFN: leg voltage over leg current |
| vos1_v | int1 in a differential hold (the inputs follow four times the output through 1 GH): g + x / A |
| a1_db, gbw1_hz, c1_f | AC of int1 about the hold: A = -x / g at 100 Hz; GBW = abs(A) f at 4 MHz; C from the bank current over the voltage across it at 200 kHz |
| en1_v_rthz | .noise of int1 about the hold, input-referred, 1 kHz to 100 kHz |
| r_in2_ohm, r_dac2_*, vos2_v, a2_db, gbw2_hz, c2_f, en2_v_rthz | int2 in the same hold, loaded by 10 kOhm |
| x1_max_v, x1_min_v, x2_max_v, x2_min_v | each integrator with its reset open and the hold off, with the DAC as in the hold and again turned round: the op-amp has no DC feedback, and x rests at its limit on either side. Each limit is the last point of a DC sweep that fades the hold out (doc/notes/model-rails-extracted-int2.md) |
| t_sample_s, t_comp_s, t_dac1_s, t_dac2_s | quantizer transient, x2 = 0, 5 clocks: clock pin to CLK_COMP, to the SR latch output, and from the falling edge to the DAC1 gates and to V and VB |
| t_leg1_s, t_leg2_s | each integrator in its hold, its DAC turned over by ideal gate steps: the output ramp's intercept, fitted from 25 ns to 45 ns after the step, less that of the model's own integrator (model/dac_step.tcl); added to t_dac1_s and t_dac2_s |
| t_decide_s | quantizer transient, x2 ramped at 2 mV/ns through the thresholds (falling after a high bit, rising after a low one): the time from the clock pin at which the comparator reads x2, from the shift of the threshold against the static one; the comparator samples there (t_sample_s is printed but not used) |
| r_sum_ohm, r_eld_high_ohm, r_eld_low_ohm | same transient, 3 ns before each rising edge, in both bit states |
| vos_comp_v | quantizer transient, x2 stepped by 0.3 mV a clock through the threshold after a high bit and after a low bit, good to one step (model/comparator.tcl); the summing node at the two crossings, averaged |

The gain and GBW of op-amp 1 come from the integrator's own AC, since the extracted int1 is flat: the virtual grounds (ga, gb) are nets of the extracted subcircuit. f_unity1_hz and f_unity2_hz, where abs(A) reaches 1, are printed too, but the model uses the one-pole GBW. A lone rppd of 100 kOhm is checked in the same deck, and the run fails unless its .noise density is within 10 % of 4kTR. The noise runs use `.options sparse`, because the kit's .noise fails under KLU.

The quantizer transients let ngspice take steps of up to 2 ns between edges. Against a largest step of 0.25 ns, the delays at tt moved by 5 ps or less.

The ELD resistances come from the transient because the quantizer has no unique operating point with the clock low. An operating point of two copies with nodesets on opposite bits gave V = 1.097 V in both, the metastable point of the latches, so a DC figure there would not be of either state. At the end of the low clock phase the comparator is precharged and every leg has settled, which is the DC point of the held bit.

The block simulations took 23.7 s of CPU at tt, 27.4 s at ss_cold and 20.5 s at ff_hot.

## Checks

On the ideal loop of the plan (tests/cases/ideal_blocks.txt: gain 160 dB, GBW 1 THz, no noise, offset or delay, the plan's scaling), the model reads 70.68 dB for a -6 dBFS tone on bin 51 of 2^15 (19.92 kHz) at 64 and at 128 steps, against the plan's 70.9 dB. The SQNR of the ideal loop is a single realisation, which moves by about 0.8 dB rms from one tone bin to the next: over bins 45 to 57 the same model at 64 steps read 68.09 dB to 71.19 dB, 69.88 dB on average and 0.85 dB rms. The agreement with the plan at bin 51 is therefore partly chance. The same loop reads +3.000 mV and -3.000 mV for inputs of +3 mV and -3 mV (tests/model.test).

Step halving at tt (blocks at code 13, 2^15 samples after 512 cycles of settling, and means at +/-0.5015 FS):

| steps a clock | SNDR (dB) | mean at +0.5015 FS | mean at -0.5015 FS | run time (s) |
|---|---|---|---|---|
| 64 | 70.78 | 0.501059 | -0.501917 | 27 |
| 128 | 69.98 | 0.501925 | -0.501022 | 48 |
| 256 | 69.70 | 0.501921 | -0.501024 | 88 |

From 128 to 256 steps the means move by 0.0004 % FS and the SNDR by 0.28 dB. At 64 steps a step (1.2 ns) is coarser than the DAC delays, and the means move by 0.09 % FS. The run times were taken with a second simulation running beside the model.

## Results

model_sndr from single runs of `signoff sim signoff/clasp_delta.toml model_sndr --corner CORNER` (int1 extracted, the other blocks schematic), made while the bench was written and before it was committed. The CI run of fbdd9e9 below gave the same codes and SNDR figures:

| corner | code | SNDR (dB) | model run (s) |
|---|---|---|---|
| tt | 10 | 69.34 | 46 |
| ss_cold | 2 | 68.78 | 45 |
| ff_hot | 21 | 69.15 | 42 |

The stretch row (72 dB) is above the ideal loop and is missed at every corner.

mod_trim at tt (`signoff sim signoff/clasp_delta.toml mod_trim --corner tt --at vin_fs=0.5`, and -0.5), code 10, int1 extracted:

| vin_fs | transistor mean (FS) | model mean (FS) | model_error_pct_fs | block simulations (CPU s) |
|---|---|---|---|---|
| +0.5 | 0.501476 | 0.501672 | +0.0196 | 25.7 |
| -0.5 | -0.50154 | -0.50110 | +0.0443 | 20.0 |

The run at +0.5 started before the bench added the input source resistance to r_in1 and printed +0.0176. The model figure above is the model rerun on that run's block parameters with it. The transistor runs took 29 min at +0.5 (the first attempt stopped on "timestep too small" and Gear integration followed) and 12.5 min at -0.5, on a machine shared with other runs. The block simulations add about 25 s of CPU to each mod_trim run.

## ELD resistor fault

tests/faults/eld_resistor_tenth.patch draws the ELD resistors of the quantizer a tenth as long. Applied to a copy of the project, model_sndr at tt measured r_eld_high_ohm = 11592 and r_eld_low_ohm = 11353 on the patched schematic, and the model read 40.90 dB, below the 68 dB of sndr_model. The fault's entry in signoff/clasp_delta.toml reruns that row at every corner.

## In CI

The clean-clone CI run of commit fbdd9e9 (`.ci/run`, SIGNOFF PASS) ran model_sndr and both mod_trim inputs at every corner:

| corner | code | sndr_db | model_error_pct_fs at +0.5 / -0.5 FS |
|---|---|---|---|
| tt | 10 | 69.34 | +0.0196 / +0.0443 |
| ss_cold | 2 | 68.78 | -0.0330 / +0.0408 |
| ff_hot | 21 | 69.15 | -0.0380 / +0.0489 |

Its fault check applied the ELD resistor patch and read 40.77 dB to 40.90 dB at the three corners.

The comparator's delay (t_comp_s) is measured at one overdrive, the one that the quantizer transient gives with x2 at zero, about 73 mV at the comparator's inputs. A smaller overdrive regenerates more slowly, and the model does not follow that. The retiming latch hides the delay as long as it stays under half a period, 39 ns against 0.5 ns to 0.9 ns measured.

## SNDR over five runs

One realisation of the loop moves by about 0.85 dB rms from one tone bin to the next, so a single run at bin 51 could meet or miss sndr_model by chance. model_sndr now runs the model five times after one trim and one set of block simulations, with the tone on bins 49 to 53 of 2^15 and seeds 1 to 5 in that order. Each run's SNDR is printed as sndr_binB_seedS_db. sndr_db, which both SNDR rows judge, is taken from the signal and in-band noise powers summed over the five runs (sndr::average in measure/sndr.tcl), so a run with more noise weighs in by its power rather than by its decibels. The spectrum in spectrum.csv is that of bin 51.

`signoff sim signoff/clasp_delta.toml model_sndr --corner CORNER` on the merged int2 (int1 and int2 extracted, both banks on 35 fixed units), commit 93d8d78 for tt and f2512c1 for ss_cold (the bench and the model the same in both):

| corner | code | bin 49 | bin 50 | bin 51 | bin 52 | bin 53 | sndr_db |
|---|---|---|---|---|---|---|---|
| tt | 15 | 69.59 | 69.68 | 70.89 | 70.13 | 69.57 | 69.94 |
| ss_cold | 7 | 69.71 | 69.86 | 70.79 | 69.74 | 70.37 | 70.08 |

The averages meet 68 dB at both corners. At ff_hot the trim chooses no code (doc/notes/trim-held-limit.md), so the bench fails there and sndr_model is in signoff/pending. The five model runs took 275 s at tt.
