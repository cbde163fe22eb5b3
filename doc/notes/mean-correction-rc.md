# Rin C1 of the x1 correction

The mean of a modulator run is the average of its bits plus the change of x1 over the window, referred to the input through Rin C1 (measure/modulator.tcl). The correction used the nominal 488.3 ns at every code. offset and dc_mean_typ run at code 13, where the extracted int1 had an Rin C1 about 5.6 % above nominal, and the trimmed runs and trim_sequence run at whatever code the trim or the sequencer chose, so the correction was off by the RC error of that code.

`modulator::mean` now needs the Rin C1 of the simulated code (option -rc) and fails without it. benches/modulator.tcl measures it before each run that reports a mean (dc, offset, trim, trim_sequence) with one AC point at 200 kHz on the int1 of the netlist in use (benches/int1_rc.inc, the arrangement of the trim procedure's AC), prints it as rc_code_ns and writes it into the run folder (rc.txt), where measure/report.tcl and measure/typ.tcl read it. The model's mean uses the model's own r_in1_ohm times c1_f. The input source's 100 Ohm a side (0.1 % of Rin) is left out of the AC figure, as it was out of the nominal.

On the ideal loop with Rin C1 5.6 % above nominal (tests/measure.test, mean-rc-code), an input of +3 mV, whose mean comes from the x1 correction alone, reads +3.000 mV with the RC of that code and +2.841 mV with the nominal.

`signoff sim signoff/clasp_delta.toml mod_trim --corner tt` on the working tree of commit 5362ab4 (int1 extracted, int2 from its schematic) trimmed to code 10 and printed rc_code_ns = 485.588, against 486.28 ns from the held voltages of the trim search.

With the banks re-centred and int2 extracted (the working tree of commit 8920f7e), `signoff sim signoff/clasp_delta.toml mod_dc --corner tt` printed rc_code_ns = 468.397 at code 13, 4.1 % below nominal, while the trim at tt now picks code 15 (488.209 ns in the mod_trim run of doc/notes/modulator-both-integrators-extracted.md).
