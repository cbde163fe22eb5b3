Crossed corners
===============

The locked corners pair slow transistors with low supply, cold and the
largest RC, and fast transistors with high supply, heat and the smallest RC.
The specification's ranges also allow the crossings below, where a block can
lose headroom, gain or trim range that the locked corners do not show. Each
block's shortest bench was run once at each of them, outside CI, from
``signoff/crossed.toml``, which holds these corners. The same
configuration keeps the op-amp 1 reset sweep and the trim of the extracted
int1 at the crossings as rows, which CI runs, and the four stability rows at
ff_cold.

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
   * - ss_rcmax_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs (largest RC)
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs (smallest RC)

ss_rcmax_hot is the slowest crossing and holds the largest RC with the
slowest op-amps. It was added after the first cut and the drawn int1 runs
below, so their tables do not list it. ff_cold is ff_hot at -40 C, where
op-amp 1's common-mode loop crosses highest. It was added with rows of
its own on the stability bench (section Stability at ff_cold), and the
earlier tables do not list it either.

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
     - Phase margins of both op-amps and both common-mode loops, with rows
       at ff_cold alone.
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

Drawn int1
----------

The same benches were run again with the extracted int1 (its fingers merged,
``make netlist``), the switch sizes of the design review (input, DAC1 and
reset switches) and the sequence with the input switches closed through
RESET. The stability and start-up figures are from
``signoff sim signoff/crossed.toml BENCH --corner CORNER`` on commit
dd3d592. Op-amp 1's own loop in the stability bench is the schematic, and
path b and every other bench use the extracted int1. Nothing failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_lowv_hot
     - ss_highv_cold
     - ss_rcmin_cold
     - ff_rcmax_hot
   * - stability pm_opamp1_deg (run / test pins)
     - 78.4 / 80.9
     - 85.5 / 87.4
     - 79.1 / 79.4
     - 83.2 / 84.2
   * - stability pm_opamp2_deg
     - 93.7
     - 102.3
     - 95.5
     - 98.9
   * - stability pm_cmfb1_deg / pm_cmfb2_deg
     - 70.8 / 75.4
     - 66.2 / 74.0
     - 64.5 / 72.4
     - 69.4 / 76.6
   * - startup code
     - 10
     - 11
     - 23
     - 1
   * - startup settle_cycles
     - 17
     - 25
     - 30
     - 18
   * - startup attempts
     - 1
     - 1
     - 1
     - 1

The extracted bank is about 3 % larger than the schematic's at every code,
from the wiring of the array, so every corner trims about two codes lower.
At ff_rcmax_hot the trim now chooses code 1, whose RC is within 1 % of
nominal, and code 0 still lies 3 % below nominal, so the range holds at the
largest RC with one code to spare.

Stability at both ends of the code range
-----------------------------------------

The stability bench that replaced the code-13 deck (every loop at codes 0
and 31, op-amp 1 and its common-mode loop in run, INTEGRATE, HOLD and RESET)
was run once at the four crossings:
``signoff sim signoff/crossed.toml stability --corner
ff_lowv_hot,ss_highv_cold,ss_rcmin_cold,ff_rcmax_hot`` on commit 3ad7683
(2 720 CPU-s in all), when the bench was still one deck; as two decks it
gave the same margins within 0.1 degree at the locked corners, and was not
run again at the crossings. Phase margins in degrees, code 0 / code 31:

.. list-table::
   :header-rows: 1

   * - Loop
     - ff_lowv_hot
     - ss_highv_cold
     - ss_rcmin_cold
     - ff_rcmax_hot
   * - opamp1, run
     - 80.4 / 76.6
     - 87.3 / 83.8
     - 81.6 / 76.7
     - 84.8 / 81.6
   * - opamp1, integrate
     - 82.4 / 79.5
     - 88.6 / 86.2
     - 81.9 / 77.2
     - 85.0 / 83.3
   * - opamp1, hold
     - 83.3 / 81.6 (variant)
     - 90.5 / 89.5
     - 83.3 / 81.0
     - 86.4 / 85.3
   * - opamp1, reset
     - 82.0 / 81.0
     - 59.8 / 58.8
     - 74.3 / 74.3
     - 80.6 / 79.6
   * - cmfb1, run
     - 70.5 / 70.9
     - 66.1 / 66.1
     - 64.3 / 64.4
     - 69.3 / 69.4
   * - cmfb1, integrate
     - 69.1 / 69.2
     - 65.3 / 65.2
     - 65.4 / 65.3
     - 65.1 / 65.0
   * - cmfb1, hold
     - 70.1 / 69.4 (variant)
     - 65.6 / 64.9
     - 65.9 / 65.4
     - 65.8 / 65.5
   * - cmfb1, reset
     - 70.0 / 70.0
     - 61.0 / 60.9
     - 65.8 / 65.8
     - 64.7 / 64.6
   * - opamp2
     - 95.1 / 92.1
     - 103.6 / 100.8
     - 96.7 / 93.9
     - 100.3 / 97.4
   * - cmfb2
     - 75.0 / 75.5
     - 73.7 / 74.2
     - 72.1 / 72.6
     - 76.3 / 76.7

Every measured case meets 55 degrees. The lowest is op-amp 1 in RESET at
ss_highv_cold, 58.8 degrees at code 31, against 86.5 degrees for the same
case at ss_cold and 1.2 V; its common-mode loop in RESET is lowest there
too, 60.9 degrees. Why the higher supply costs op-amp 1 so much margin in
RESET was not analysed.

At ff_lowv_hot the four HOLD sweeps of the bench found no DC operating
point: Newton, gmin stepping and source stepping failed, and ngspice fell
back to a transient, whose few microseconds do not settle the deck's 1 GH
holds. The bench's report refuses such a run (``measure/report.tcl
stability``). The figures of the other modes there were read from the same
run's loop tables with ``loop::margin``, since each sweep finds its own
operating point. Three changes of the deck were tried at the crossings on
commit 60e6d5f:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The common-mode hold of RESET (1 GH to VCM) in HOLD, in place of the
       10 MOhm stand-in for the held charge
     - HOLD at ff_lowv_hot still fell back to a transient
   * - The 10 MOhm stand-in kept, 1000 Newton iterations in place of 100
       (``itl1``), HOLD solved from the nodesets (``reset`` before it, with
       the controls set again) instead of from the INTEGRATE solution
     - HOLD solved at ff_lowv_hot by dynamic gmin stepping, but RESET,
       which follows, then fell back to a transient at ss_rcmin_cold
   * - The same, with RESET also solved from the nodesets
     - every case solved at ff_lowv_hot, ss_highv_cold and ff_rcmax_hot;
       RESET at ss_rcmin_cold fell back to a transient. Two more orders
       were tried on that corner alone with ``op``: RESET from the
       INTEGRATE solution fell back to a transient, and so did the
       common-mode hold closed in INTEGRATE as a step towards RESET (also at
       ff_lowv_hot)

Of the starts tried, RESET at ss_rcmin_cold was solved only from the HOLD
solution that the committed deck reaches from INTEGRATE, and HOLD at
ff_lowv_hot only from the nodesets, so no order of the sweeps that was
tried serves both corners. The
third attempt (the variant in the table above), run at the four crossings
with ``signoff sim signoff/crossed.toml stability``, gave every case that
both decks solved within 0.1 degree of the committed deck: op-amp 1 in
HOLD at ff_lowv_hot has 83.3 and 81.6 degrees and its common-mode loop 70.1
and 69.4 degrees, at codes 0 and 31. The committed bench, which CI runs at
the locked corners, still cannot solve HOLD at ff_lowv_hot, so the item
stays in ``signoff/pending`` as crossed_stability_hold_lowv with those
figures. The modulator, trim and start-up benches ran at that corner
without trouble (above).

The rows of ``signoff/crossed.toml`` were run by ``.ci/run`` in a clean
clone of commit 74e555f (``signoff run signoff/crossed.toml``, SIGNOFF
PASS), with the extracted int1 in the trim and int1_reset benches and the
bias block's schematic beside it. Limits: common-mode error at most 0.1 V,
RC within 3 % of nominal, steps from 1 % to 3 %.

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
     - 13.7
     - 8.2
   * - trim code
     - 10
     - 11
     - 22
     - 1
   * - trim rc_error_pct
     - +0.81
     - +0.28
     - -0.64
     - -0.71
   * - trim rc_held_minus_ac_pct
     - +0.20
     - +0.08
     - -0.10
     - +0.15
   * - trim step_min_pct / step_max_pct
     - 1.37 / 2.57
     - 1.37 / 2.58
     - 1.35 / 2.58
     - 1.38 / 2.56

Re-centred banks
----------------

With 40 fixed units the extracted banks trimmed to code 10 at tt and to
code 1 at ff_rcmax_hot. Both banks now hold 35 fixed units, and int2 draws
the same array as int1 (doc/notes/bank-bit0-line.md). The trim bench was run
on the extracted int1 at every locked corner and every crossing, with
``signoff sim signoff/clasp_delta.toml trim`` or ``signoff sim
signoff/crossed.toml trim`` and the corner, on the layout and netlists of da94abf
(ss_rcmax_hot from a copy of this configuration with that corner added).

Drawn int2 and re-centred banks
-------------------------------

With int2 drawn on int1's bank unit and both banks on 35 fixed units
(merged at commit 5535592), the trim bench also measures int2 at the chosen
code and prints the codes left at each end. Figures from
``signoff sim signoff/crossed.toml BENCH --corner CORNER`` on commit
1fa0eba (the trim runs on 0c1b24d to 5eaf56f, whose trim procedure
differs only in an error message), int1 and int2 extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Codes left below / above
     - rc_error_pct (AC, at the code)
     - step_min_pct / step_max_pct
   * - tt
     - 15
     - 15 / 16
     - -0.01
     - 1.39 / 2.85
   * - ss_cold
     - 7
     - 7 / 24
     - +0.47
     - 1.45 / 2.85
   * - ff_hot
     - 26
     - 26 / 5
     - -0.05
     - 1.33 / 2.84
   * - ff_lowv_hot
     - 14
     - 14 / 17
     - -0.62
     - 1.39 / 2.84
   * - ss_highv_cold
     - 16
     - 16 / 15
     - +0.19
     - 1.39 / 2.85
   * - ss_rcmin_cold
     - 27
     - 27 / 4
     - -0.44
     - 1.33 / 2.85
   * - ff_rcmax_hot
     - 6
     - 6 / 25
     - +0.21
     - 1.45 / 2.84
   * - ss_rcmax_hot
     - 6
     - 6 / 25
     - +0.51
     - 1.44 / 2.84

The int1 reset sweep at ss_rcmax_hot gave a common-mode error of 7.9 mV
with the input open and with it closed. The first step, from code 0 to
code 1, is now the largest at every corner: one unit against 35.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_lowv_hot
     - ss_highv_cold
     - ss_rcmin_cold
     - ff_rcmax_hot
     - ss_rcmax_hot
   * - int1_reset cm_error_open / cm_error_closed (mV)
     - 8.19 / 8.18
     - 13.70 / 13.70
     - 13.70 / 13.68
     - 8.19 / 8.18
     - 7.93 / 7.92
   * - trim code (codes below / above)
     - 14 (14 / 17)
     - 16 (16 / 15)
     - none
     - 6 (6 / 25)
     - 6 (6 / 25)
   * - trim rc_error_pct
     - -0.68
     - +0.17
     - none
     - +0.14
     - +0.43
   * - trim step_min_pct / step_max_pct
     - 1.38 / 2.99
     - 1.38 / 2.996
     - none
     - 1.43 / 2.98
     - 1.43 / 2.97
   * - trim int2 R2 C2 / Rdac2 C2 error (%)
     - -1.77 / -2.99
     - -0.79 / -1.37
     - none
     - -1.13 / -1.75
     - -1.08 / -1.88

At ss_rcmin_cold the trim chooses no code: the first code searched holds
0.3124 V, above the 0.304 V that int2 can hold while int1 holds
(doc/notes/trim-held-limit.md). The trim rows stay in ``signoff/pending``
for that corner. At ff_lowv_hot Rdac2 C2 reads -2.99 %, at the edge of
the 3 % row. The largest step is at code 0 and reads 2.97 % to 2.996 % at
every crossing that trimmed, against a limit of 3 %. The stability and start-up benches were not run on this tree.

Stability at ff_cold
--------------------

With fast transistors at 1.32 V and -40 C, op-amp 1's common-mode loop
crosses highest, at 7.2 MHz in RESET against about 5 MHz at ff_hot. Through
the 1 um / 2 um test switches alone the tester's 10 pF then left that loop
54.31 degrees in RESET (commit e35fe67). The test pins now reach the
outputs through a switch four times wider and 7.5 kOhm
(``doc/notes/opamp1-cmfb-tester-load.md``), and four rows of
``signoff/crossed.toml`` hold each loop to 55 degrees at ff_cold alone.
The trim and reset-sweep rows run there too. Figures of the clean-clone CI
run of commit ddf56ed (``signoff run signoff/crossed.toml``, SIGNOFF PASS),
int1 and int2 extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
   * - crossed_pm_opamp1 (deg)
     - 62.17
   * - crossed_pm_opamp2 (deg)
     - 85.40
   * - crossed_pm_cmfb1 (deg)
     - 59.02
   * - crossed_pm_cmfb2 (deg)
     - 57.88
   * - int1_reset cm_error_open / cm_error_closed (mV)
     - 11.77 / 11.77
   * - trim code (codes below / above)
     - 27 (27 / 4)
   * - trim rc_error_pct
     - -0.86
   * - trim step_min_pct / step_max_pct
     - 1.33 / 2.85
   * - trim int2_rc_error_pct
     - -2.07

The least margin of op-amp 1's common-mode loop at ff_cold is now in run
mode, where the test switches are open. At the other crossings the same run
gave the trim codes 14, 16, 27, 6 and 6 (ff_lowv_hot, ss_highv_cold,
ss_rcmin_cold, ff_rcmax_hot, ss_rcmax_hot) and int2 errors from -2.92 %
(ff_lowv_hot) to -1.34 %, the same as the trim bench gave on commit
e35fe67. At ff_cold that commit trimmed to code 28, three codes from the
end of the bank, with int2 at -0.55 %.
