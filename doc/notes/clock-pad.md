# Pad capacitance on the bench's clock

## Failure

In the first whole-circuit CI run, 4 of 26 modulator runs stopped on "timestep too small" and finished only on the Gear retry. The nodes named were stiff ones, such as CLK, which the bench drove through 50 Ohm into a few femtofarads.

## Fix and what it met

CLK, IBIAS, RST_N and TRIM_EN now carry 0.5 pF, the capacitance of a pad, in benches/modulator.inc. With the 0.5 pF placed on the core's clock net itself, mod_dc and startup at tt both stopped at 7.695 us, the rising clock edge 98.5 clocks in, with the trapezoidal rule and again with Gear, and trim_sequence at tt stopped at other rising edges. The same mod_dc deck ran past that edge with the clock pad alone removed, and also with the pad kept and the sequencer's d_cosim instance replaced by fixed levels. It also ran with the pad placed behind 20 Ohm of ESD resistance, as a clock input is built, which the benches now use. The pads on IBIAS, RST_N and TRIM_EN gave no trouble.

The checks were 8.5 us runs of the mod_dc deck at tt that `signoff sim signoff/clasp_delta.toml mod_dc --corner tt` wrote, each edited as described.

## Gear against the trapezoidal rule

The mod_dc run at tt with the pads, which finished on the trapezoidal rule, was run again from the same deck with `.option method=gear`, as the retry in benches/modulator.tcl does. The corrected means were +0.249974 FS and +0.249975 FS (error -0.00259 % FS and -0.00249 % FS), which differ by 0.0001 % FS, so a run that finishes on the retry is counted as a good run. Gear took 16.7 CPU-min against about 10 for the trapezoidal rule.

## Runs since

Of the 10 whole-circuit runs made with the pads as they now stand (mod_dc at tt, and startup, startup_quarter and trim_sequence at tt, ss_cold and ff_hot), startup_quarter at ss_cold and at ff_hot stopped on the trapezoidal rule, on the bias block's nodes NREF and PGATE, and finished on the Gear retry. Both are counted as good runs on the strength of the comparison above.
