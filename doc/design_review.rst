Design review
=============

The plan was reviewed before design by reading and hand arithmetic, with
the ideal normalised loop run in Python. A second reading of the plan and
the specification added S1 and S2. The first cut of the whole circuit was
then read netlist by netlist and bench by bench, which added T1 to T8, and
the drawn int1 with the model and the sequencer's flow was read the same way,
which added U1 to U8. Each
finding below has a failing case, its severity, the fix, and the test or run
that covers it. A cover that is not built yet is named as such and stands in
``signoff/pending``. Runs named as ``signoff sim ... BENCH --corner C`` use
``signoff/clasp_delta.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - x1 read at the rising edges that bound the 320 bits takes half of the
       first and last DAC pulses, so the corrected mean errs by up to
       0.31 % FS. On the ideal loop +3 mV reads -0.12 mV.
     - serious
     - x1 is read an eighth of a period after the falling edge that starts
       the DAC pulse of decision 64, and of decision 384.
     - ``tests/measure.test``: the ideal loop at +3 mV and -3 mV reads
       +3.000 mV and -3.000 mV, an exchanged x1 reads the wrong sign, and
       the correction carries the whole answer so a factor of 2 shows.
   * - R2
     - At ss_cold the test pins (10 pF at 0 V) connect in HOLD while nothing
       holds the virtual grounds. The outputs fall to 0.08 V, the input pair
       turns off and the held value is wrong by tens of percent.
     - serious
     - The test switches close at the start of RESET, while the reset
       switches hold the virtual grounds, and stay closed through HOLD.
     - The trim bench starts the pins at 0 V at every corner. The stability
       bench runs op-amp 1 with the pins connected (``pm_opamp1`` is the
       worse of the two modes).
   * - R3
     - One mod_trim run per corner (search, two modulator runs) reaches the
       30-minute run limit.
     - serious
     - ``dc_mean_trimmed`` takes vin_fs = +0.5 and -0.5 FS as two runs, each
       with its own trim, and long benches set ``minutes = 60``.
     - ``signoff/clasp_delta.toml``, bench mod_trim.
   * - R4
     - At 10 to 14 CPU-min a run, mod_offset alone exceeds the CPU planned
       for the whole CI.
     - serious
     - 16 offset samples, a lean netlist and a measured run time.
     - ``doc/cpu_time.rst`` records one 384-cycle mod_dc run and the whole
       CI run.
   * - R5
     - A round input locks the loop into a short pattern, so the swing table
       and the start-up range understate x1 and x2.
     - moderate
     - Swings taken just off round inputs, x2 scaled to 0.08 V a unit.
     - mod_trim applies vin_fs 0.3 % off the round value
       (``benches/modulator.tcl``). ``no_clipping`` reads the rail margin of
       those runs.
   * - R6
     - VREFP at 1.0 V while VDD ramps from 0 V forward-biases the VREFP
       switches' wells.
     - moderate
     - The references ramp with VDD, and VREFP must never exceed VDD by
       more than 0.3 V.
     - ``benches/modulator.inc`` ramps VDD, VREFP, VREFN, the bias current,
       the inputs, the clock and the code pins together in every
       whole-modulator bench, the start-up bench among them.
   * - R7
     - With Vtest = 0.15 V the held x1 drives x2 into its rail in HOLD.
     - moderate
     - Vtest = 0.10 V, and DAC2 and the ELD DAC run in every mode.
     - ``trim/trim.py`` refuses a held voltage outside 0.1 V to 0.5 V.
   * - R8
     - Unbudgeted PMOS loads add 0.47 mV to op-amp 1's offset, and 3 sigma
       reaches 4.9 mV.
     - moderate
     - PMOS loads at least 20 um2 with a gm ratio of 0.3 or less.
     - The sizes in ``cells/int1.sp``; the ``offset`` row over 16 mismatch
       samples.
   * - R9
     - A 2 % gain-error budget is the whole DC-mean allowance.
     - moderate
     - Gain error under 1 % and systematic offset under 1 mV.
     - ``dc_mean_typ`` and ``dc_mean_trimmed``.
   * - S1
     - The start-up row passed an op-amp whose outputs are stuck at a rail:
       x2 = 0 V differential counts as in range, so settle_cycles is near 0
       for a dead modulator.
     - serious
     - settle_cycles counts to the last instant at which either integrator
       is outside 0.45 V differential or its output common mode is more
       than 100 mV from 0.6 V, and a run whose DOUT then stops toggling
       counts the whole run.
     - ``tests/measure.test``: outputs stuck at 0 V and at VDD, and DOUT
       that stops, each read the whole run. The start-up bench starts every
       node at 0 V at tt, ss_cold and ff_hot.
   * - S2
     - The trim and mod_trim rows are on the schematic of int1, where a net
       65 fF of wiring coupling across open bank switches would take the
       step from code 15 to 16 from 1.8 % to 3.1 %, unseen.
     - serious
     - trim and mod_trim must load the extracted int1, built from the
       layout in the same CI run, at every corner, fail if it is missing,
       and print the netlist's source with each figure.
     - Not built: the core is not drawn yet. The rows stand in
       ``signoff/pending`` as schematic figures.
   * - T1
     - The RC from held voltages read 0.16 % to 0.28 % below the AC RC at
       tt, ss_cold and ff_hot (0.38 % to 0.52 % with the wider input switch
       of T3). Node RA sat at the input level through RESET and gave its
       charge to the virtual ground when the input switch closed.
     - moderate
     - The input switches stay closed through RESET, and the integration
       starts when the reset switches open. Held minus AC now reads
       -0.075 %, -1.087 % and +0.041 % at tt, ss_cold and ff_hot on the
       schematic. At ss_cold the input current through the 3 kOhm reset
       switch left 13 ns of integration on C1, so the reset switches are
       four times wider. The drawn int1 added 25.6 fF from the ATN track
       to DA, which fed the opposite output into the virtual ground while
       the test switches were closed, so the test-pin tracks moved to the
       channel edges. On the extracted int1 held minus AC then reads
       +0.14 %, -0.07 % and +0.17 %.
     - ``rc_held_minus_ac_pct`` of ``signoff sim ... trim --corner C`` at
       the three corners on commit 905b9e9 (schematic) and 62dbecb
       (extracted), ``doc/notes/trim-held-against-ac.md`` and
       ``doc/notes/trim-held-extracted.md``. CI prints the figure in every
       trim run.
   * - T2
     - ``trim/trim.py`` returned code 0 or 31 without an error for a die
       whose RC lies beyond the bank.
     - serious
     - The search chooses no code and fails when the chosen code misses the
       nominal RC by more than half a step, or when RC does not rise over
       the bracketing step.
     - ``tests/test_trim.py`` (dies beyond either end, nominal 0.4 and 0.6
       of a step beyond each end, a falling last step), commit 2006bce.
   * - T3
     - At ss_cold the input switch was 1.0 % of Rin against 0.35 % to
       0.41 % of Rdac1 for the DAC1 switches, a gain error of -0.65 %.
       dc_mean_trimmed read -0.35 % FS at +0.5 FS and +0.30 % FS at -0.5 FS.
     - moderate
     - The input switch is three times wider and the DAC1 switches one and
       a half times, so the two shares differ by under 0.09 % at every
       corner (``doc/notes/input-switch-share.md``).
     - ``signoff sim ... mod_trim --corner C --at vin_fs=V``: at ss_cold
       +0.018 % FS at -0.5 on commit b0ff7ca and -0.070 % FS at +0.5 on
       commit 905b9e9 with the bench pads, and on commit ec536b6 +0.052 and
       +0.044 % FS at tt, +0.034 and +0.007 % FS at ff_hot, at +0.5 and
       -0.5 (``doc/notes/input-switch-share.md``).
   * - T4
     - The start-up row read 34 cycles at every corner, the settling of the
       bench's reference filter (10 Ohm and 100 nF against a 1 us ramp),
       because the output common mode was judged against a fixed 0.6 V
       while VCM was still rising.
     - serious
     - The output common mode is judged against the live VCM, the
       references' settling is printed apart as
       ``reference_settle_cycles``, and the bench startup_quarter powers up
       at +0.25 FS under a row of the project's own (max 64 cycles).
     - ``tests/measure.test`` (outputs that follow a slow VCM, common mode
       above and below VCM, references with known time constants in both
       orders, missing columns), commit 286f51d.
       ``signoff sim ... startup --corner C`` on that commit: 20, 35 and
       18 cycles at tt, ss_cold and ff_hot, references 75 cycles at each;
       startup_quarter 21, 32 and 22 cycles
       (``doc/notes/startup-against-live-vcm.md``).
   * - T5
     - 4 of 26 modulator runs fell back to Gear after "timestep too small"
       on stiff nodes, such as CLK driven through 50 Ohm into a few fF.
     - moderate
     - CLK, IBIAS, RST_N and TRIM_EN carry a 0.5 pF pad, the clock's behind
       20 Ohm of ESD resistance. The stops that remained were single time
       steps across a whole clock edge, where ngspice's pulse source had
       missed a breakpoint, on which Newton diverged to NaN in the
       quantizer. A guard pulse 0.25 ns ahead of the clock now puts corners
       before and inside every edge. A run that finishes on the Gear retry
       counts as good, because one run gave the same mean both ways.
     - mod_dc at tt on commit 286f51d: -0.00259 % FS with the trapezoidal
       rule, -0.00249 % FS from the same deck with Gear
       (``doc/notes/clock-pad.md``). CI run of 06a11dc: 1 of 32 modulator
       runs needed the retry (mod_offset sample 11, at 1.55 us, not on a
       clock edge), against 5 of 35 in the run of c36e641
       (``doc/notes/clock-edge-steps.md``).
   * - T6
     - TRIM_EN was low in every whole-circuit bench, so DAC1 gating in the
       quantizer, int2 while x1 is held (up to 1.9 units of x1 against the
       2 that DAC2 cancels) and the return to RUN never ran at transistor
       level.
     - serious
     - The bench trim_sequence trims int1 at its corner, then sends one
       TRIM_EN pulse through the sequencer of the whole circuit at the
       visited code with the widest held pair. Rows of the project's own
       hold x2's rail margin in HOLD to 150 mV (trim_hold_margin) and the
       mean after the return to RUN to 1 % FS (trim_return_mean).
     - ``tests/measure.test`` (hold window, x2 margin over the hold alone,
       mean window after a given time), commit 286f51d.
       ``signoff sim ... trim_sequence --corner C`` on that commit: at
       codes 8, 4 and 16 (tt, ss_cold, ff_hot) x2 keeps 404, 325 and
       386 mV from the rails in HOLD, and the mean after the return reads
       +0.160, +0.099 and +0.082 % FS
       (``doc/notes/trim-through-the-whole-circuit.md``).
   * - T7
     - The stability bench runs at code 13, while the trim chooses 4 at
       ss_cold and 24 at ff_hot, and op-amp 1's common-mode loop is not
       measured in RESET or HOLD.
     - moderate
     - The stability bench (``benches/stability.tcl``) now places each
       path once at code 0 and once at code 31, which bound every code
       that the trim can choose, and measures op-amp 1 and its
       common-mode loop in run, INTEGRATE, HOLD and RESET, the test pins
       connected in the last three. In RESET the virtual grounds' common mode is tied
       to VCM through 1 GH, without which no operating point was found at
       ss_cold. A first deck at code 13 in run mode only was replaced.
     - ``doc/notes/stability-codes-and-modes.md``; rows pm_opamp1,
       pm_opamp2, pm_cmfb1 and pm_cmfb2 at every corner, each the worst
       of its cases, and the Miller-capacitor fault of
       ``signoff/clasp_delta.toml``, which still fails pm_opamp1
       (50.2 degrees at ff_hot). Figures in that note; about 1.6 CPU-min a
       corner.
   * - T8
     - The pin table gave a limit of the Icarus link (RST_N released after
       the first rising clock edge) as a product rule, and the 100 us hold
       limit and the test time rested on estimates.
     - moderate
     - The rule is gone from the pin table. A 100 us hold of int1 at
       ff_hot, clock running and pins loaded, moves the held difference by
       +0.07 mV and the virtual grounds' common mode by +17.7 mV. The test
       time is 33.3 us plus 12 times the tester's settling time.
     - ``make hold`` (``signoff sim benches/hold.toml hold --corner
       ff_hot``) on commit 5d4e718, recorded in ``doc/datasheet.rst``.
   * - U1
     - pm_opamp1 and pm_cmfb1 opened op-amp 1 inside the schematic int1,
       which lacks the extracted wire loads (about 140 fF on each first-stage
       output, 150 fF on each output). pm_cmfb1 read 59.9 degrees at ff_hot
       on that circuit.
     - serious
     - The stability bench opens both op-amps inside the integrators of the
       netlist in use (``benches/netlist.tcl``): the differential loop at the
       input pair's gates, the common-mode loop at the output stage, every
       mode at codes 0 and 31. A missing device or net stops the bench.
     - ``tests/netlist.test``; the stability bench at every corner in the CI
       run of 06a11dc, with both integrators extracted: pm_opamp1 66.2 to
       77.9 degrees, pm_opamp2 79.7 to 96.0, pm_cmfb1 55.21 at ff_hot, pm_cmfb2
       60.2 to 64.5. The Miller fault still fails pm_opamp1 (49.1, 53.1 and 45.3 degrees at tt, ss_cold and ff_hot in that
       run).
   * - U2
     - The trim code came from the extracted int1, with about 4 % of wiring
       capacitance on its bank, and was applied to a schematic int2 without
       any, so R2 C2 read -5.6 % at tt and -5.2 % at ss_cold at the trimmed
       code.
     - serious
     - int2 is drawn (``layout/int2.py``) with int1's unit capacitor, array
       and wiring per unit. R2 and Rdac2 are 0.32 and 0.8 of Rin, in units
       of Rin / 6.25. The trim bench measures int2's R2 C2 and Rdac2 C2 at
       the trimmed code, element by element, under the project's row
       int2_rc_trimmed at +/-3 %.
     - CI run of 06a11dc, with both integrators extracted in every
       configuration: -1.67 %, -1.65 % and -1.59 % at tt, ss_cold and
       ff_hot, and -1.34 % to -2.92 % at the five crossings of
       ``signoff/crossed.toml``.
   * - U3
     - On the extraction the banks sat off centre: the trim chose 10, 2 and
       21 at tt, ss_cold and ff_hot, and code 1 at ff with wcs passives at
       85 C. The slowest crossing was in no configuration.
     - moderate
     - Both banks hold 35 fixed units instead of 40, so tt trims to code 15.
       ss_rcmax_hot (ss, 1.08 V, 85 C, wcs passives) is a crossing of its
       own. The trim bench prints the codes left at each end under the
       project's rows trim_codes_margin and crossed_trim_codes_margin (at
       least 3).
     - CI run of c36e641: codes 15, 7 and 26 at tt, ss_cold and ff_hot, and at least 4
       codes left at every crossing (4 at ss_rcmin_cold).
   * - U4
     - sndr_model was one realisation (one tone bin, one seed), and the row
       held by 0.78 dB at ss_cold, against 0.85 dB rms from bin to bin.
     - moderate
     - sndr_db is the SNDR of the in-band noise power averaged over five
       runs (tone bins 49 to 53 of 2^15, seeds 1 to 5), with each run's
       figure printed beside it. The stretch row reads the same figure.
     - ``tests/sndr.test``; CI run of c36e641: 69.07, 69.13 and 69.31 dB at tt, ss_cold and ff_hot, each from five runs, which read 68.23 to 70.42 dB. CI run of 06a11dc, both integrators extracted and the model with its DAC leg delays and decision time: 68.70, 69.30 and 68.80 dB at tt, ss_cold and ff_hot, from runs of 67.96 to 70.08 dB.
   * - U5
     - model_agreement compares DC means, which resistor ratios fix, so it
       cannot see an error in c2, b, k0, the ELD resistors or GBW. The
       model's states had no rails.
     - moderate
     - mod_trim prints the rms and peak of x1 and x2 and the bit transitions
       in the mean's window, and the model's at the same code and input.
       The worst difference is the project's row model_states (+/-5 %). The
       model's states have rails at the op-amps' output limits and it
       counts the clocks on them.
     - ``tests/states.test``, ``tests/model.test``, ``tests/dac_step.test``.
       The model now takes the DAC legs' delays and the comparator's
       decision time from block simulations, and follows the transistors
       clock by clock within 0.4 % to 1.4 %. The row still reads
       +26.4 % / +1.4 % at tt, +16.5 % / -15.7 % at ss_cold and
       +10.8 % / -3.9 % at ff_hot in the CI run of 06a11dc, because at
       +/-0.5 FS the loop wanders between bit patterns and the model's own
       x2 figures move by 5 % to 10 % from one 320-clock window to the
       next. It stands in ``signoff/pending``
       (``doc/notes/model-states-corners.md``).
   * - U6
     - ``benches/int1_reset.sp`` set nodesets on schematic names that the
       extracted int1 lacks, and ngspice dropped them silently.
     - moderate
     - The nodesets use the extracted names, and every named node is read
       back after each sweep, so a missing name leaves both figures unset
       and the rows fail.
     - ``signoff/crossed.toml``, rows crossed_reset_cm_open and
       crossed_reset_cm_closed (7.4 mV to 13.7 mV in the CI run);
       ``doc/notes/int1-reset-nodeset-names.md`` for a misspelt name.
   * - U7
     - The x1 correction of the mean used the nominal Rin C1 while offset
       and dc_mean_typ ran at code 13, 5.6 % above nominal on the
       extraction.
     - moderate
     - The correction takes the Rin C1 of the simulated code, from one AC
       point on the netlist in use (rc_code_ns). dc and offset now run at
       code 15, the trim's code at tt.
     - ``tests/measure.test``: on the ideal loop 5.6 % above nominal, +3 mV
       reads 3.000 mV with the code's RC and 2.841 mV with the nominal.
   * - U8
     - ``trim/trim.py`` accepted held voltages up to 0.5 V (3.1 units of
       x1), while int2 holds x2 in HOLD only up to about 1.9 units.
     - moderate
     - The procedure refuses a held voltage above 0.304 V. With the
       re-centred banks code 16, the first code searched, then held
       0.3054 V at ff_hot, so Vtest is now 0.09 V.
     - ``tests/test_trim.py``; the trim at ff_hot and ss_rcmin_cold in the
       CI run (``doc/notes/trim-held-limit.md``).
   * - V1
     - Through the test switches the tester's 10 pF left op-amp 1's
       common-mode loop 54.3 degrees in RESET at ff, 1.32 V, -40 C.
     - moderate
     - 7.5 kOhm in series with a switch four times wider.
     - crossed_pm_cmfb1 at ff_cold (``signoff/crossed.toml``).
