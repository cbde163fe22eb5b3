clasp-delta datasheet
=====================

clasp-delta is a second-order continuous-time delta-sigma modulator for the
low-IF receiver of a sub-GHz radio, on IHP SG13G2. The loop is a cascade of
two active-RC integrators with feedback (CIFB), closed by a single-bit
quantizer and NRZ resistor DACs switched to a bench reference. The
comparator decides on the rising clock edge and the DACs follow at the
falling edge, so the excess loop delay is exactly half a period, and a third
DAC summed at the quantizer input restores the loop. The integrating
capacitors are MIM banks on a 5-bit code, trimmed in production so that the
RC products hold although the poly resistors and MIM capacitors spread
independently.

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
     - sequencer reset, active low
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
     - first integrator output through the test switches

Trim procedure
--------------

The sequencer rests in RUN. A rising TRIM_EN, after a two-flop
synchroniser, starts one measurement:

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
0 V) charge without collapsing the op-amp's common mode. The input switches
stay closed through RESET, so the node between each input resistor and its
switch sits at the virtual ground, and the integration starts when the reset
switches open. In HOLD nothing sets the virtual-ground common mode, so a hold
must not last longer than 100 us. A hold of int1 for 100 us at ff_hot, at
code 24, with the clock running and the test pins loaded by 10 pF and
10 MOhm, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Five clocks into HOLD
     - Change over 100 us
   * - ATP - ATN
     - -0.2559 V
     - +0.07 mV
   * - Virtual-ground common mode
     - 0.601 V
     - +17.7 mV

The run is ``make hold`` (``signoff sim benches/hold.toml hold --corner
ff_hot``) on commit 5d4e718, kept out of CI for its length. The held
difference moves by 0.03 % of itself, and the virtual grounds' common mode
by 17.7 mV, small against the 0.2 V that the input pair's tail has at
0.6 V.

The tester applies Vtest = +0.10 V and then -0.10 V differential at INP and
INN and reads ATP - ATN in HOLD for each. The op-amp's offset cancels in

    RC = 2 Vtest 16 T / (V(-Vtest) - V(+Vtest))

against the nominal Rin C1 = 488.3 ns (0.256 V held at nominal). The
procedure (``trim/trim.py``) searches the five bits from the top, keeping a
bit while RC stays at or below nominal, then tries the next code up and
keeps the nearer. It chooses no code, and reports an error, for a held
voltage whose magnitude is outside 0.1 V to 0.5 V, for a pair in which
V(-Vtest) is not above V(+Vtest), and for a die beyond the bank, whose chosen
code misses the nominal RC by more than half a step. Both banks take the
chosen code.

Each measurement takes 2.5 clocks for the synchroniser, 8 clocks of RESET,
16 clocks of INTEGRATE and 5 clocks in HOLD before ATP - ATN is read, then
the tester's settling time t_s at the read, and 4 clocks with TRIM_EN low
before the next request. A search measures at most six codes at two levels,
so the test time is at most

    t_test = 12 (35.5 T + t_s) = 33.3 us + 12 t_s

which is 153 us for t_s = 10 us and 1.23 ms for t_s = 100 us. Since a hold
lasts 5 T + t_s, t_s must stay below 99.6 us.

Performance
-----------

Every figure below is from ``signoff run signoff/clasp_delta.toml`` on commit 8664838, run by ``.ci/run`` in a clean clone, printed by ``doc/results.tcl`` from that run's values. int1 is its extracted layout in every figure except op-amp 1's own loop gain in the stability rows, which is taken on the schematic subcircuit; int2, the quantizer and the bias block are schematics. Where a row has two runs at a corner (vin_fs = +0.5 and -0.5 FS) both are given. Each stability row is the worst of its cases: codes 0 and 31, and op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET. The offset is the mean plus or minus 3 sigma of 16 mismatch samples at tt. Rows that have no bench yet are not in the table: the SNDR of the real-number model, its agreement with the transistors, and the sequencer's bench, reset test and flow. Noise was not simulated; the thermal-noise budget of 29 uVrms in 100 kHz is an estimate that no run has checked yet.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ff_hot
   * - dc_mean_typ
     - min -0.5, max 0.5
     - % FS
     - -0.001292
     - 
     - 
   * - power
     - max 1.3
     - mW
     - 0.7217
     - 
     - 
   * - dc_mean_trimmed
     - min -1.0, max 1.0
     - % FS
     - -0.002437 / -0.004096
     - -0.06739 / 0.06514
     - -0.01481 / 0.008613
   * - no_clipping
     - min 150
     - mV
     - 378.7 / 374.7
     - 282.1 / 268
     - 379.1 / 380.4
   * - rc_trimmed
     - min -3.0, max 3.0
     - %
     - -0.5515
     - -0.3721
     - -0.3047
   * - trim_step_min
     - min 1.0
     - %
     - 1.371
     - 1.382
     - 1.347
   * - trim_step_max
     - max 3.0
     - %
     - 2.574
     - 2.57
     - 2.578
   * - offset
     - min -6.0, max 6.0
     - mV
     - 5.114
     - 
     - 
   * - pm_opamp1
     - min 55
     - deg
     - 75.24
     - 86.53
     - 71.51
   * - pm_opamp2
     - min 55
     - deg
     - 95.13
     - 105.5
     - 87.82
   * - pm_cmfb1
     - min 55
     - deg
     - 65.84
     - 70.51
     - 59.85
   * - pm_cmfb2
     - min 55
     - deg
     - 74.4
     - 76.41
     - 72.47
   * - startup
     - max 64
     - cycles
     - 23
     - 27
     - 17
   * - startup_quarter
     - max 64
     - cycles
     - 28
     - 32
     - 22
   * - trim_hold_margin
     - min 150
     - mV
     - 408.1
     - 314.3
     - 396.5
   * - trim_return_mean
     - min -1.0, max 1.0
     - % FS
     - 0.02211
     - -0.01894
     - 0.04572

.. image:: plots/modulator_tt.png

The states x1 and x2 and DOUT of the mod_dc run at +0.25 FS, tt.

.. image:: plots/trim_rc.png

Rin C1 against code at the three corners, from the trim bench's AC analyses. The dashed line is the nominal 488.3 ns.

.. image:: plots/loop_opamp1_tt.png

Loop gain of op-amp 1 in its integrator, run mode, tt. These three plots were written by ``doc/plots/plots.tcl`` from the clean-clone run of commit 541a67b, on the schematic int1, and have not been redrawn from the run above.

.. image:: plots/int1_layout.png

The drawn int1 (536 um by 252 um): the resistor units of Rin, Rdac1 and the common-mode sense resistors at the upper left, the Miller and common-mode capacitors beside them, op-amp 1 and the switches at the lower left, and the C1 array with its switches at the right. Written by ``make layout-plot``.
