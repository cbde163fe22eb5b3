# The model's x2 against the transistors away from tt

## Failure

The row model_states compares the rms and peak of x1 and x2 and the bit transitions in mod_trim's window with the real-number model at the same code and input. In the clean-clone CI run of commit c36e641 (int1 extracted, int2 from its schematic) it read +2.8 % and +3.0 % at tt, but -10.5 % and +11.4 % at ss_cold and -17.0 % and +5.6 % at ff_hot, against +/-5 %. Every worst case is in x2. At ff_hot and +0.5 FS the transistors' x2 had 0.176 V rms and 134 bit transitions in the window, the model's 0.146 V and 156. x1 agreed within 5 % in every run, and the DC means within 0.08 % FS (model_agreement).

## Runs

`signoff sim signoff/clasp_delta.toml mod_trim --corner CORNER -j 2 --out build/states/CORNER` was run once at each corner. The ff_hot run used commit 67915a4 and repeated the CI figures exactly. The transistor runs at ss_cold and tt finished, but their model step failed: at ss_cold the block simulations had started on a half-edited working tree, and at tt (commit c9077c5) the step of the extracted int1 stopped on "timestep too small". The figures below are therefore the model rerun on the transistor figures of those three runs, with block simulations by model/blocks.tcl of commit 6fe35c3 at the same corner, code and netlists (tt code 15, ss_cold code 7, ff_hot code 26), seed 1 and the bench's settings. With the leg delays set to zero and the decision time set back to t_sample_s, this rerun gives the CI figures of c36e641 at every corner to the last digit. The bench itself was then run once more at tt on commit 292522b (`--out build/states/tt_final`, blocks with the second run of the int1 step) and printed the same figures as the rerun of attempt 2: state_error_pct = +1.459 % at +0.5 FS and +12.083 % at -0.5 FS, model_error_pct_fs = -0.0239 and +0.0292, and blocks_cpu_s = 99 and 101. ss_cold and ff_hot were not run again through the bench.

## Local comparison

The comparison was taken apart by replaying single clocks of the transistor runs. Each clock, the model's integrator starts from the transistors' state and is driven by their x1 (for int2) and their bits, and its change over the clock is set against theirs. The comparator is fed the transistors' x2 at its decision time and its bit set against theirs. The replay, the noise and alignment runs of attempt 3 and the long runs under Cause were made with scratch scripts around model/clasp_delta.sv, which are not part of the project.

| block | figure over the window | model before | model after |
|---|---|---|---|
| int1 | rms error of the change of x1 in a clock, ff_hot +0.5 FS | 7.2 % | 0.4 % |
| int1 | rms error of the change of x1 in a clock, ss_cold -0.5 FS | 7.2 % | 0.7 % |
| int2 | rms error of the change of x2 in a clock, ss_cold -0.5 FS | 1.8 % | 1.3 % |
| int2 | rms error of the change of x2 in a clock, ff_hot +0.5 FS | 1.4 % | not replayed |
| quantizer | decisions in the window that differ, ss_cold -0.5 FS | 1 | 0 |

The int1 error lay wholly in the clocks where the bit changes, with opposite signs for the two changes: the transistors' DAC1 acts about 2.1 ns later than the model's. The int2 error of about 1.4 % is a gain error, as if C2 were 1.4 % smaller than its AC figure. It is not traced.

## Attempts

### 1: the DAC legs' own delay

The model took each DAC edge at the driver delay of the quantizer transient (t_dac1_s, t_dac2_s), measured to the DAC gates with estimated gate loads. The switches and the resistors behind them were not in that deck, and the extracted int1 carries its resistors as 78 um units with their wiring capacitance. model/blocks.tcl now turns each integrator's DAC over by ideal gate steps in its hold and fits the output ramp from 25 ns to 45 ns after the step, against the same fit of the model's own integrator with the measured figures (model/dac_step.tcl). The difference is printed as t_leg1_s and t_leg2_s, and the model adds it to the driver delay.

| corner | t_leg1_s (ns) | t_leg2_s (ns) |
|---|---|---|
| tt | 2.488 | 0.307 |
| ss_cold | 2.099 | -0.177 |
| ff_hot | 2.402 | 0.490 |

With this alone the row read -11.0 % (x2 peak, +0.5 FS) and +12.1 % (x2 peak, -0.5 FS) at tt, +4.6 % and -13.4 % (x2 rms) at ss_cold, -14.3 % (x2 rms) and -7.0 % (x2 rms) at ff_hot.

### 2: the comparator's decision time

The transistors' decisions after a low bit flipped about 2 mV of x2 closer to zero than the model's static threshold. In the loop x2 moves through the threshold at 1 mV/ns to 3 mV/ns, and the summing node's filter and the comparator's own integration make it decide on an earlier x2, which the static sweep of the quantizer transient cannot see. model/blocks.tcl now also sweeps x2 through the thresholds at 2 mV/ns, falling after a high bit and rising after a low one, and prints t_decide_s, the time from the clock pin at which the comparator reads x2 (model/comparator.tcl, comparator::decision_time). The model samples x2 at t_decide_s in place of t_sample_s. It read -0.306 ns at tt and -0.369 ns at ss_cold and ff_hot, against t_sample_s of +0.19 ns to +0.38 ns, to within the sweep's 0.125 ns.

With both changes the row read +1.5 % (x2 rms, +0.5 FS) and +12.1 % (x2 peak, -0.5 FS) at tt, +5.5 % (x2 rms) and -14.6 % (x2 rms) at ss_cold, +9.0 % (transitions) and -6.8 % (x2 peak) at ff_hot.

### 3: noise and alignment of the comparison

The transistor transients are noiseless, so the model was run with en1_v_rthz and en2_v_rthz at zero: +10.4 % (transitions) and -10.7 % (x2 rms) at ff_hot, -3.2 % and +14.9 % (x2 peak) at ss_cold. The model was also started from the transistors' x1, x2 and bits at clock 64, so that both enter the window from the same state: x2 rms 0.158 V against 0.176 V at ff_hot +0.5 FS and 0.134 V against 0.158 V at ss_cold -0.5 FS. Neither was kept, since neither brought the row in.

## Cause

At +/-0.5 FS the loop runs near the patterns of a mean of one half (+++- and ++++++--) and wanders between them. Which one fills a window of 320 clocks depends on decisions taken within 1 mV of the threshold, so an error of a few tenths of a percent, or a different start, moves the window's x2 figures by 10 % or more. Runs of 6000 clocks of the model after attempt 2, noiseless, at the ff_hot and ss_cold figures, show how far the figures of one and the same model move from one window of 320 clocks to the next:

| figure | spread (1 sigma) of the window figure |
|---|---|
| x1 rms | 1.3 % to 1.6 % |
| x1 peak | 3.8 % to 6.3 % |
| x2 rms | 4.8 % to 6.5 % |
| x2 peak | 7.3 % to 10.3 % |
| transitions | 2.8 % to 3.9 % |

Only 11 % (ss_cold) to 29 % (ff_hot, -0.5 FS) of those windows have all five figures within 5 % of the model's own mean over the run, so a model that matched the transistors exactly would still miss the row in most windows. The transistors' windows lie within 1.2 sigma of the model's distribution at ss_cold on every figure, and within 2.5 sigma at ff_hot, where x1 rms and x2 rms of the transistors still lie above the model's mean (the int2 gain above would move them that way).

## Effect on the other rows

The model's mean in the same reruns differs from the transistors' by -0.061 % FS to +0.049 % FS, within model_agreement. model_sndr was rerun on the same block figures (bins 49 to 53, seeds 1 to 5, as the bench): 68.41 dB at tt, 69.10 dB at ss_cold and 68.82 dB at ff_hot, against 69.07 dB, 69.13 dB and 69.31 dB in the CI run of c36e641, so sndr_model still holds with 0.4 dB to spare at tt. The block simulations took 94 s to 124 s of CPU a corner, against 20 s to 36 s before.

## Open

The row stays in signoff/pending with the figures of attempt 2. A figure that tells the model's states from the transistors' to 5 % would need either a transistor record many windows long or a clock-by-clock comparison as above. Neither was made a row.
