# Simulation speed and accuracy of the modulator runs

The first 384-cycle mod_dc run at tt took 10.8 CPU-min with Gear integration, reltol 1e-3 and a 1 ns maximum step, against a budget of 5. A profile of the first 0.8 us (ngspice `rusage all`) showed the matrix load, which is the PSP103 evaluations of about 270 MOS devices, taking nine tenths of the time, at 4 to 6 Newton iterations a time point.

Two causes were found:

- ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, and the sequencer's d_cosim instance is one. `.option xtrtol=7` restores it and halved the time points.
- Gear integration rejected about a quarter of its time points. The trapezoidal rule needed half the iterations for the same stretch.

A first setting with reltol 1e-3 looked safe at tt: mod_dc gave -0.057 % FS with it (3.9 CPU-min) and with Gear, reltol 1e-4 and a 1 ns maximum step (22 CPU-min). At ff_hot it was not. mod_trim at vin_fs = +0.5 (code 24) read +1.16 % FS with reltol 1e-3 and -0.09 % FS with reltol 1e-4, the same netlist and deck, because charge is lost at every comparator edge when the Newton tolerance is loose.

The configuration therefore runs `method=trap reltol=1e-4 xtrtol=7 xmu=0.4` with a 10 ns maximum step, about 10 CPU-min for that ff_hot run. `xmu=0.4` adds a little damping to the trapezoidal rule. Runs with either setting stopped now and then with "timestep too small" at a clock edge, on nodes that changed from run to run (the bias block's reference node, IB2, CLK), also without the sequencer's XSPICE instance and with Gear at reltol 1e-3. `benches/modulator.tcl` repeats such a run once with Gear integration and prints the count as `attempts`.

## The trim search

On the extracted int1 a search of five codes cost 5.5 to 7.4 CPU-min, and CI runs it again in every bench that trims at its corner, 22 times in all. `rusage all` on one code's deck (code 10 at tt, commit 74e555f) showed two causes:

- `tran 0.5n STOP` with no largest step: ngspice then takes the 0.5 ns print step as its largest, and the run took 12 700 time points, 168 in every clock whether anything moved or not. With a 10 ns largest step, as the modulator decks have, it took 2 540, and the held pair moved by less than 1 uV in 257 mV.
- Until the first clock edge the sequencer's pins are all low, which leaves int1 with no defined operating point. Newton, dynamic and true gmin stepping and source stepping all failed, 5 400 iterations, before ngspice found the point by a transient. The error logs of all 47 code runs of the earlier deck kept in build/ (tt, ss_cold, ff_hot, ss_rcmin_cold and ff_rcmax_hot) show the same fall-back. The deck now goes to the transient straight away (`.options noopiter gminsteps=0 srcsteps=0`); the held pair is the same within 0.2 uV, since the measurement starts after 8 clocks of RESET.

One code's deck went from 64 CPU-s to 12 CPU-s. `signoff sim signoff/clasp_delta.toml trim --corner tt,ss_cold,ff_hot` on commit 422302b chose the same codes as the CI run of 74e555f (10, 2 and 21) with the same figures within 0.001 %, at 57 to 62 CPU-s a search instead of 338 to 388.
