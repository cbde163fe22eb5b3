clasp-delta datasheet
=====================

clasp-delta is a second-order continuous-time delta-sigma modulator for the
low-IF receiver of a sub-GHz radio, on IHP SG13G2. It digitises a 100 kHz
channel at a 12.8 MHz clock (OSR 64). The loop is a cascade of two active-RC
integrators with feedback (CIFB), closed by a single-bit quantizer and NRZ
resistor DACs switched to a bench reference. The integrating capacitors are
MIM banks on a 5-bit code, trimmed in production by the macro's sequencer and
a Python procedure, so that the RC products hold although the poly resistors
and MIM capacitors spread independently.

Design
------

With T = 1 and the states in normalised units the loop is

    x1' = c1 (u - v),   x2' = c2 x1 - b v,   y = x2 - k0 v

with c1 c2 = 1, b = 2 and k0 = 0.875, the pulse-invariant equivalent of
NTF = (1 - z^-1)^2. The comparator decides on the rising clock edge, and a
latch that is transparent while the clock is low passes the decision to the
DACs at the falling edge. The excess loop delay is therefore half a period
whatever the comparator's regeneration time, and a third DAC summed at the
quantizer input restores the loop. The summing network realises k0 = 0.909.
The DAC gains are resistor ratios, so they hold over the corners, and the
trim holds the RC products.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - int1 (drawn)
     - op-amp 1, Rin 100 kOhm with its series switch at the virtual-ground
       end, Rdac1 80 kOhm with its VREFP and VREFN switches, the C1 bank,
       the reset switches across C1, the test switches with 7.5 kOhm in
       series to ATP and ATN
   * - int2 (drawn)
     - op-amp 2, R2 32 kOhm, Rdac2 80 kOhm with its switches, the C2 bank
       on the same code
   * - quantizer
     - clock buffer, summing network (10 kOhm from x2, 110 kOhm from the ELD
       DAC), StrongARM comparator, NAND SR latch, retiming latch, DAC
       drivers, DOUT buffer
   * - bias
     - IBIAS mirrors to both op-amps, VCM divider (2 x 200 kOhm rppd
       between the references)
   * - trim_seq
     - the trim sequencer in SystemVerilog, with kit buffer cells driving
       its pins

Both op-amps are two-stage Miller amplifiers with an NMOS input pair and
resistor-averaging common-mode feedback to VCM. A start-up circuit pulls the
first-stage drains down while the outputs sit near VSS. In op-amp 1 two
inverters hold the gates of those pull-downs at VSS in normal operation,
because their leakage mismatch otherwise added 0.63 mV rms to the
modulator's offset (``doc/notes/offset-contributors.md``). Each bank holds 35 fixed
units and binary bits of 1, 2, 4, 8 and 16 units of 92.1 fF, switched at the
virtual-ground side, and both integrators draw the same array. R2 and Rdac2
are 0.32 and 0.8 of Rin (32 kOhm and 80 kOhm), so that at code 18 of the
schematic Rin C1 is 488.3 ns, R2 C2 156.3 ns and Rdac2 C2 390.6 ns. The
array's wiring adds about 4 % to the extracted banks, which brings the
nominal RC to code 15 at tt. One code sets both banks, because both use the
same rppd and MIM units with the same wiring and track over the corners.

Every resistive node sits at 0.6 V (VCM), so no common-mode current flows
through Rin, Rdac or R2. The input common mode and the op-amps' input and
output common modes are 0.6 V as well. Switches at the 0.6 V nodes have L of
0.3 um to 0.5 um, because a transmission gate there has little overdrive at
ss_cold.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     -
     - supply
   * - INP, INN
     - in
     - analog input, 0.6 V common mode
   * - VREFP, VREFN
     - in
     - DAC reference
   * - IBIAS
     - in
     - 10 uA bias current
   * - CLK
     - in
     - 12.8 MHz clock
   * - RST_N
     - in
     - sequencer reset, active low, required after power-up
   * - TRIM_EN
     - in
     - asynchronous, starts one trim measurement
   * - CODE[4:0]
     - in
     - static trim code of both banks
   * - DOUT
     - out
     - bitstream, 1 for a positive input; changes after the falling clock
       edge
   * - HELD
     - out
     - the first integrator is holding
   * - ATP, ATN
     - out
     - first integrator output through the test switches and 7.5 kOhm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 85 C
   * - Clock
     - 12.8 MHz (T = 78.125 ns)
   * - Band, oversampling ratio
     - 100 kHz, 64
   * - Full scale
     - 1 V peak differential, 0.6 V input common mode
   * - References VREFP, VREFN
     - 1.0 V and 0.2 V. VREFP must never exceed VDD by more than 0.3 V,
       also during power-up, because the VREFP switches are PMOS devices in
       the VDD well.
   * - Bias
     - 10 uA into IBIAS

The figures below are taken at three corners: tt (1.2 V, 27 C), ss_cold
(ss, 1.08 V, -40 C, the largest RC) and ff_hot (ff, 1.32 V, 85 C, the
smallest RC), with VREFP and VREFN fixed.

Sequencer
---------

The sequencer (``rtl/trim_seq.sv``) rests in RUN, which RST_N low also sets.
RST_N must be low across at least one rising CLK edge after power-up,
because the flops have no power-on state.
A rising TRIM_EN, after a two-flop synchroniser, starts one measurement.
Reset clears the synchroniser, so a TRIM_EN that is high when RST_N is
released also starts one. A TRIM_EN pulse that spans a rising clock edge
starts exactly one measurement, and a pulse that falls between two rising
edges is not seen. TRIM_EN falling before HOLD does not cut the measurement short,
and HOLD then lasts one clock.
Each output is set with the state it belongs to, so every pin comes straight
from a flop. The pins drive the reset switches (RST and RSTB), the input
switches (CONN and CONNB), the test switches (TEST and TESTB), the DAC1
switches (DACEN) and HELD, each through a kit buffer or inverter.

.. list-table::
   :header-rows: 1

   * - State
     - Length
     - Reset switches
     - Test switches
     - Input switches
     - DAC1
     - HELD
   * - RUN
     -
     - open
     - open
     - closed
     - on
     - 0
   * - RESET
     - 8 clocks
     - closed
     - closed
     - closed
     - open
     - 0
   * - INTEGRATE
     - 16 clocks
     - open
     - closed
     - closed
     - open
     - 0
   * - HOLD
     - until TRIM_EN falls
     - open
     - closed
     - open
     - open
     - 1

The test switches close at the start of RESET, while the reset switches hold
the virtual grounds, so that the tester's pins (up to 10 pF, starting at
0 V) charge without collapsing the op-amp's common mode. Each pin is driven
through its switch and 7.5 kOhm of rppd (7.2 kOhm in all at ff and -40 C,
12 kOhm at ss_cold), which keeps the tester's capacitance off op-amp 1's
outputs near its common-mode crossing. The input switches
stay closed through RESET, so the node between each input resistor and its
switch sits at the virtual ground, and the integration starts when the reset
switches open. DAC2 and the ELD DAC run in every state, which keeps x2
bounded while x1 is held.

In the whole-modulator benches the sequencer runs as RTL in ngspice (Icarus
through d_cosim), with the kit cells at its pins. It has rows of its own
(sequencer_bench, sequencer_reset, sequencer_setup_slack,
sequencer_hold_slack and sequencer_route under Performance): a
self-checking testbench in Icarus (seq_bench), a reset test in Icarus that
fails on any unknown output (seq_reset), and the kit's stock OpenROAD flow
with a 5 % derate, timed at its slow and fast corners (seq_flow).

Trim procedure
--------------

The tester applies Vtest = +0.09 V and then -0.09 V differential at INP and
INN and reads ATP - ATN in HOLD for each. The op-amp's offset cancels in

    RC = 2 Vtest 16 T / (V(-Vtest) - V(+Vtest))

against the nominal Rin C1 = 488.3 ns (0.230 V held at nominal). The
procedure (``trim/trim.py``) searches the five bits from the top, keeping a
bit while RC stays at or below nominal, then tries the next code up and
keeps the nearer. It chooses no code, and reports an error, for a held
voltage whose magnitude is outside 0.1 V to 0.304 V, for a pair in which
V(-Vtest) is not above V(+Vtest), and for a die beyond the bank, whose chosen
code misses the nominal RC by more than half a step. The upper limit is
1.9 units of x1 (0.16 V a unit), the most that DAC2 can hold x2 against
while int1 holds. Both banks take the chosen code. On the extracted int1 the search chose code 15 at tt, 7 at
ss_cold and 26 at ff_hot, measuring five codes at each (the trim bench of
the clean-clone run of commit ddf56ed under Performance).

In HOLD nothing sets the virtual-ground common mode, so a hold must not last
longer than 100 us. A hold of int1 for 100 us at ff_hot, at code 24, with
the clock running and the test pins loaded by 10 pF and 10 MOhm, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Five clocks into HOLD
     - Change over 100 us
   * - ATP - ATN
     - -0.2490 V
     - -0.01 mV
   * - Virtual-ground common mode
     - 0.601 V
     - +21.7 mV

The run is ``make hold`` (``signoff sim benches/hold.toml hold --corner
ff_hot``, schematic int1) on commit b0a495b, kept out of CI for its length.
The held difference moves by 0.004 % of itself, and the virtual grounds'
common mode by 21.7 mV, small against the 0.2 V that the input pair's tail has at
0.6 V.

Each measurement takes 2.5 clocks for the synchroniser, 8 clocks of RESET,
16 clocks of INTEGRATE and 5 clocks in HOLD before ATP - ATN is read, then
the tester's settling time t_s at the read, and 4 clocks with TRIM_EN low
before the next request. A search measures at most six codes at two levels,
so the test time is at most

    t_test = 12 (35.5 T + t_s) = 33.3 us + 12 t_s

which is 153 us for t_s = 10 us and 1.23 ms for t_s = 100 us. Since a hold
lasts 5 T + t_s, t_s must stay below 99.6 us.

Real-number model
-----------------

The real-number model (``model/clasp_delta.sv``) is the loop above in
SystemVerilog, for the records that are too long for transistors: the SNDR
over 2^15 samples and the agreement with the transistors on the DC mean.
Its parameters come from block simulations (``model/blocks.tcl``) at each
corner, on the same netlists as the transistor benches (int1 and int2
extracted, the quantizer and the bias block from their schematics), at the code
that the trim search chose at that corner. They are the input and DAC
resistances with their switches, the summing network and the ELD
resistances in both bit states, the bank capacitances, each op-amp's DC
gain, gain-bandwidth, offset and input noise, the comparator's offset and
delay, and the delays of the DAC drivers. Each op-amp is modelled with a
single pole, and the loop is stepped 128 times a clock by backward Euler
(``doc/notes/real-number-model.md`` gives the equations and the step
check).

ngspice has no periodic noise analysis and its devices are silent in
transient, so no transistor bench contains noise. The model's noise is an
estimate from ``.noise`` on each integrator at its operating point, and
leaves out the noise that the clocked switches and the comparator fold into
the band. The thermal-noise budget of the design is 29 uVrms in 100 kHz,
82 dB below a -6 dBFS tone. The model leaves out mismatch, clock jitter,
slewing, and the nonlinearity of the op-amps, switches and resistors.

The model's SNDR (rows sndr_model and sndr_model_stretch) is taken in
100 kHz with a -6 dBFS tone at 19.92 kHz, bin 51 of the 2^15-point
Blackman-windowed spectrum and the bin nearest 20 kHz, after 512 cycles of
settling. A tone between bins leaks past the window into the band. Its
agreement (row
model_agreement) is the model's mean minus the transistors' mean in the
mod_trim runs, at the same corner, code and inputs.

Performance
-----------

Every row of the specification is listed with its limit, its figure at each
corner and the source of the figure. The figures are those of
``signoff run signoff/clasp_delta.toml`` on commit ddf56ed, run by
``.ci/run`` in a clean clone (54.1 minutes, exit 0). The run met every row
of the specification at tt, ss_cold and ff_hot with the test pins loaded by
10 pF and 10 MOhm, and ended SIGNOFF OPEN on the project's row model_states
alone, which stands in ``signoff/pending``. The same run gave SIGNOFF PASS
for ``signoff/crossed.toml``, which also holds the four stability rows at
ff_cold (ff, 1.32 V, -40 C, smallest RC): 62.17 degrees for op-amp 1,
85.40 for op-amp 2, 59.02 for op-amp 1's common-mode loop and 57.88 for
op-amp 2's. With a lighter tester, 0.1 pF on ATP and ATN in place of 10 pF,
op-amp 1 in RESET at ff_hot has 54.6 degrees, below the 55 of the
specification. No row runs the stability bench with that load, and the item
stands in ``signoff/pending``
(``doc/notes/opamp1-cmfb-tester-load.md``). The table is in the layout that
``doc/results.tcl`` prints from a run's ``spec/values.csv``. Where a row has
two runs at a corner (vin_fs = +0.5 and -0.5 FS) both are given, in that
order. Each stability row is the worst of its cases: codes 0 and 31, and
op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET. The
offset row is judged on the mean minus and plus 3 sigma of 16 mismatch
samples at tt, and both are given. Each sequencer slack is the worse of
the flow's slow and fast corners. The stretch row sndr_model_stretch is
printed and gates nothing. The last six rows are the project's own (one
trim measurement through the whole circuit, start-up at +0.25 FS, the codes
left at each end of the bank, int2's RC at the trimmed code, and the model's
states against the transistors').

The source column tells what was simulated:

.. list-table::
   :header-rows: 1

   * - Source
     - Netlists
   * - transistors: int1 and int2 extracted, others schematic
     - int1 and int2 are their extracted layouts with each transistor's
       fingers merged (``make netlist``). The quantizer and the bias block
       are schematics with estimated wire loads. In the whole-modulator
       benches the sequencer runs as RTL in ngspice. The stability bench
       opens each op-amp inside these netlists.
   * - transistors: int1 and int2 extracted
     - the trim bench, which searches on int1 and measures int2 at the
       chosen code
   * - model from block simulations
     - the real-number model with its parameters from that corner
   * - RTL in Icarus, OpenROAD flow
     - the sequencer's RTL, and its routed layout, with no process corner

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - dc_mean_typ
     - min -0.5, max 0.5
     - % FS
     - -0.000677
     -
     -
     - transistors: int1 and int2 extracted, others schematic
   * - power
     - max 1.3
     - mW
     - 0.7223
     -
     -
     - transistors: int1 and int2 extracted, others schematic
   * - dc_mean_trimmed
     - min -1.0, max 1.0
     - % FS
     - -0.0001436 / -0.0005709
     - -0.06731 / 0.03369
     - 0.0199 / 0.01049
     - transistors: int1 and int2 extracted, others schematic
   * - no_clipping
     - min 150
     - mV
     - 404.5 / 381
     - 285.5 / 264.7
     - 381.5 / 370.7
     - transistors: int1 and int2 extracted, others schematic
   * - model_agreement
     - min -0.5, max 0.5
     - % FS
     - 0.007071 / 0.0009335
     - -0.03356 / 0.02795
     - -0.05995 / 0.006337
     - model from block simulations, against transistors
   * - rc_trimmed
     - min -3.0, max 3.0
     - %
     - -0.01475
     - 0.4734
     - -0.0501
     - transistors: int1 and int2 extracted
   * - trim_step_min
     - min 1.0
     - %
     - 1.394
     - 1.448
     - 1.33
     - transistors: int1 and int2 extracted
   * - trim_step_max
     - max 3.0
     - %
     - 2.847
     - 2.851
     - 2.842
     - transistors: int1 and int2 extracted
   * - offset
     - min -6.0, max 6.0
     - mV
     - -4.424 / 3.422
     -
     -
     - transistors: int1 and int2 extracted, others schematic
   * - pm_opamp1
     - min 55
     - deg
     - 65.42
     - 73.94
     - 59.16
     - transistors: int1 and int2 extracted, others schematic
   * - pm_opamp2
     - min 55
     - deg
     - 86.6
     - 95.96
     - 79.72
     - transistors: int1 and int2 extracted, others schematic
   * - pm_cmfb1
     - min 55
     - deg
     - 63.95
     - 68.01
     - 59.85
     - transistors: int1 and int2 extracted, others schematic
   * - pm_cmfb2
     - min 55
     - deg
     - 62.8
     - 64.47
     - 60.23
     - transistors: int1 and int2 extracted, others schematic
   * - startup
     - max 64
     - cycles
     - 23
     - 27
     - 18
     - transistors: int1 and int2 extracted, others schematic
   * - sndr_model
     - min 68
     - dB
     - 68.88
     - 69.31
     - 68.82
     - model from block simulations
   * - sndr_model_stretch
     - min 72 (stretch)
     - dB
     - 68.88
     - 69.31
     - 68.82
     - model from block simulations
   * - sequencer_bench
     - max 0
     -
     - 0
     -
     -
     - RTL in Icarus, no corner
   * - sequencer_reset
     - max 0
     -
     - 0
     -
     -
     - RTL in Icarus, no corner
   * - sequencer_setup_slack
     - min 0
     - ns
     - 60.82
     -
     -
     - OpenROAD flow, no corner
   * - sequencer_hold_slack
     - min 0
     - ns
     - 0.0981
     -
     -
     - OpenROAD flow, no corner
   * - sequencer_route
     - max 0
     -
     - 0
     -
     -
     - OpenROAD flow, no corner
   * - trim_hold_margin
     - min 150
     - mV
     - 392.6
     - 317.2
     - 386.7
     - transistors: int1 and int2 extracted, others schematic
   * - trim_return_mean
     - min -1.0, max 1.0
     - % FS
     - 0.0001529
     - 0.06889
     - -0.003156
     - transistors: int1 and int2 extracted, others schematic
   * - startup_quarter
     - max 64
     - cycles
     - 22
     - 34
     - 22
     - transistors: int1 and int2 extracted, others schematic
   * - trim_codes_margin
     - min 3
     - codes
     - 15
     - 7
     - 5
     - transistors: int1 and int2 extracted
   * - int2_rc_trimmed
     - min -3.0, max 3.0
     - %
     - -1.668
     - -1.648
     - -1.586
     - transistors: int1 and int2 extracted
   * - model_states
     - min -5.0, max 5.0
     - %
     - 27.85 / -8.467
     - 13.97 / -16.43
     - 5.956 / -2.682
     - model from block simulations, against transistors

Plots
-----

.. image:: plots/trim_rc.png

Rin C1 against code at the three corners on the extracted int1, from the AC
analyses of the trim bench. The dashed line is the nominal 488.3 ns. The run
is the trim bench of the CI run of commit 06a11dc.

.. image:: plots/loop_opamp1_tt.png

Loop gain of op-amp 1 in its integrator, run mode, at codes 0 and 31, tt,
opened in the extracted int1, from the stability bench of the same run.

.. image:: plots/modulator_tt.png

The states x1 and x2 and DOUT at +0.25 FS, tt, with int1 and int2 extracted
and the quantizer and bias block schematic, from the mod_dc run of the CI run
of commit 06a11dc (``make plots`` on that run's folders).

.. image:: plots/model_spectrum_tt.png

The spectrum of the real-number model at tt, trimmed to code 15, with a
-6 dBFS tone at 19.92 kHz (bin 51) over 2^15 samples (Blackman window), from
the model_sndr run of the same CI run: 68.51 dB SNDR in 100 kHz for this tone,
68.70 dB from the noise power of its five runs. The
dashed line marks the band edge. The noise rises at 40 dB a decade above the band, as the
second-order loop shapes it.

.. image:: plots/int1_layout.png

The drawn int1 (547 um by 258 um): the resistor units of Rin, Rdac1 and the
common-mode sense resistors at the upper left, the Miller and common-mode
capacitors and the two test-pin resistors beside them, op-amp 1 and the switches at the lower left, and the
C1 array with its switches at the right. Written by ``make layout-plot``
from ``layout/int1.py``.

.. image:: plots/int2_layout.png

The drawn int2 (435 um by 204 um), laid out as int1 with op-amp 2, the units
of R2, Rdac2 and its common-mode sense resistors, and the same C2 array.
Written by ``make layout-plot`` from ``layout/int2.py``.

The other plots are drawn by ``make plots RUNS=FOLDER``
(``doc/plots/plots.tcl``, gnuplot) from the run folders of a signoff run,
for example ``build/signoff/clasp_delta/spec`` after a whole
``signoff run``.
