Crossed corners
===============

The locked corners pair slow transistors with low supply, cold and the
largest RC, and fast transistors with high supply, heat and the smallest RC.
The specification's ranges also allow the crossings below, where a block can
lose headroom, gain or trim range that the locked corners do not show. Each
block's shortest bench was run once at each of them, outside CI, from
``signoff/crossed.toml``, which holds these corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - rppd and MIM
   * - ff_lowv_hot
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ss_highv_cold
     - ss
     - 1.32 V
     - -40 C
     - typical
   * - ss_rcmin_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs (smallest RC)
   * - ff_rcmax_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs (largest RC)

The benches are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Figures
   * - int1_reset (``benches/int1_reset.sp``)
     - int1, bias
     - Op-amp 1 in RESET with the test pins connected, the supply swept
       down from 1.32 V to 1.08 V from a start with every output at the
       upper rail, once with the input switches open and once closed. The
       figures are the largest distance of the output common mode from VCM
       over the sweep (cm_error_open, cm_error_closed). A second solution
       near VDD would show as an error of several hundred millivolts.
   * - stability
     - int1, int2, quantizer, bias
     - Phase margins of both op-amps and both common-mode loops.
   * - trim
     - int1
     - The trim procedure, then the RC error at the chosen code and the
       steps over all 32 codes.
   * - startup
     - int1, int2, quantizer, bias
     - Trim, then the power-up from 0 V, cycles until both integrators
       are in range.

First cut
---------

Run on the schematic of commit 40c630a, each with
``signoff sim signoff/crossed.toml BENCH --corner CORNER``. Every bench
worked at every crossing, and every figure met the limit of its row at the
locked corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_lowv_hot
     - ss_highv_cold
     - ss_rcmin_cold
     - ff_rcmax_hot
   * - int1_reset cm_error_open (mV)
     - 8.2
     - 13.7
     - 13.7
     - 8.2
   * - int1_reset cm_error_closed (mV)
     - 8.2
     - 13.7
     - 13.6
     - 8.2
   * - trim code
     - 12
     - 13
     - 25
     - 3
   * - trim rc_error_pct (AC, at the code)
     - +0.69
     - -0.12
     - +0.32
     - +0.36
   * - trim step_min_pct / step_max_pct
     - 1.42 / 2.47
     - 1.42 / 2.48
     - 1.42 / 2.48
     - 1.42 / 2.48
   * - stability pm_opamp1_deg (run / test pins)
     - 77.3 / 80.3
     - 84.2 / 86.9
     - 77.7 / 78.3
     - 82.5 / 84.1
   * - stability pm_opamp2_deg
     - 93.7
     - 102.4
     - 95.5
     - 98.9
   * - stability pm_cmfb1_deg / pm_cmfb2_deg
     - 71.3 / 75.4
     - 65.6 / 74.0
     - 64.0 / 72.4
     - 69.3 / 76.6
   * - startup settle_cycles
     - 33
     - 35
     - 34
     - 34
   * - startup attempts
     - 1
     - 1
     - 1
     - 2

At ff_rcmax_hot the trim chose code 3, three codes from the end of the bank,
which is the corner that sets the bank's range. The start-up run there
stopped once on "timestep too small" and passed with Gear integration.
