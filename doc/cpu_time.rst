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
