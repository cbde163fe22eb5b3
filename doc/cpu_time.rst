CPU time
========

The budget is 5 CPU-min for one 384-cycle modulator run and 200 to
350 CPU-min for a whole CI run. Above 11 CPU-min a run, the netlist is made
leaner before anything else.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Source
   * - mod_dc at tt, 384 cycles after a 1 us power-up
     - 8.6 CPU-min
     - ``signoff sim signoff/clasp_delta.toml mod_dc --corner tt`` on the
       working tree of commit 7323c53, before the last change to op-amp 1,
       user time of the command
   * - mod_trim at ff_hot, vin_fs = +0.5, modulator run alone
     - 10.0 CPU-min
     - ngspice with reltol 1e-4 on a deck that mod_trim wrote from the
       working tree of commit 200f2aa, user time
   * - trim search, five or six codes
     - 2.5 to 3 CPU-min
     - ``search_cpu_s`` printed by the trim bench
   * - trim search on the extracted int1, five codes
     - 9.5 CPU-min at tt, 12.0 CPU-min at ss_cold
     - ``search_cpu_s`` = 568 and 720 from ``signoff sim signoff/clasp_delta.toml trim``
       at each corner on commit 271b102
   * - whole CI run
     - 348 CPU-min (48 min of wall time)
     - ``.ci/run`` in a clean clone of commit 541a67b on 8 cores, user time of ``time``
   * - startup at one corner: trim search, then 128 clocks after the ramp
     - 7.6 to 8.2 CPU-min
     - ``signoff sim signoff/clasp_delta.toml startup --corner C`` on commit
       286f51d at tt, ss_cold and ff_hot, user time of ``time``
   * - startup_quarter at one corner, the same lengths
     - 6.3 CPU-min, 9.6 and 10.1 CPU-min with the Gear retry
     - as above at tt, ff_hot and ss_cold
   * - trim_sequence at one corner: trim search, then 304 clocks
     - 10.4 to 11.4 CPU-min
     - as above
   * - hold of int1 for 100 us at ff_hot, outside CI
     - 4.1 CPU-min
     - ``make hold`` on commit 5d4e718

The benches startup_quarter and trim_sequence add about 65 CPU-min to a CI
run at three corners, which takes the estimate to about 410 CPU-min, above
the planned range. No whole CI run has been made with them yet.

One modulator run is over its budget but under the 11 CPU-min limit. The
whole CI run is at the top of its planned range and takes 48 minutes on 8
cores, above the 30-minute aim, of which the 16 offset samples take about
170 CPU-min. Four of its 26 modulator runs stopped on "timestep too small" and
were repeated with Gear integration (``attempts = 2``). The netlist holds
about 270 MOS devices, of which the sequencer's kit cells, the bank switches
and the code inverters do no work during a run but are evaluated at every
Newton iteration like the others. The extracted int1 adds some 900 wiring
capacitors and splits every multi-finger device into its fingers, which made
the trim search at tt 3.2 to 3.8 times slower than on the schematic. The
integration settings and the accuracy that they were checked against are in
``doc/notes/simulation-speed.md``.
