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
   * - whole CI run, schematic int1
     - 348 CPU-min (48 min of wall time)
     - ``.ci/run`` in a clean clone of commit 541a67b on 8 cores, user time of ``time``
   * - mod_dc at tt on int1 as Magic extracts it, and with its fingers merged
     - 18.2 and 15.2 CPU-min, against 9.9 CPU-min on the schematic
     - ``signoff sim signoff/clasp_delta.toml mod_dc --corner tt`` on copies of
       the drawn int1 (the working tree on top of commit 0cdeb54, and commit 0c4f441 with the merged netlist named
       as int1's ``extracted``), and on commit 40c630a, each with other runs
       on the machine
   * - first 6 us of the mod_dc deck: schematic, merged netlist, merged
       netlist without its wiring capacitors
     - 122, 139 and 126 CPU-s
     - ngspice on the three netlists at once, trapezoidal rule, with the
       drawn int1 of commit 0c4f441
   * - trim search at one corner on the merged netlist, five codes
     - 5.5 to 7.4 CPU-min
     - ``search_cpu_s`` of the trim runs of the CI run below
   * - whole CI run, extracted int1
     - 537 CPU-min (92.5 min of wall time)
     - ``.ci/run`` in a clean clone of commit 74e555f on 8 cores, user time of
       ``time``; SIGNOFF PASS for int1 and crossed, SIGNOFF OPEN for
       clasp_delta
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

The whole CI run on the extracted int1 took 92.5 minutes on 8 cores, above
the 90 minutes that the project allows itself and far above the 30-minute
aim. For its first half hour, other simulations of about 50 CPU-min shared the
machine, so the run alone would take about 86 minutes, which is still too
close to the limit. The time stands in ``signoff/pending`` as ci_time.
The commits after 74e555f change documents, add the stability record outside
CI (``make stability-modes``) with its report mode and five tcltest cases,
and were checked with ``make unit`` and one ``make stability-modes`` run at
tt, not with a whole CI run.

Magic writes every finger of a transistor as a device of its own, which made
the int1 netlist 197 MOS instances against the schematic's 82 and a modulator
run nearly twice as slow. ``layout/merge_fingers.tcl`` merges them again
(``doc/notes/extracted-finger-devices.md``), and a modulator run on the
extracted int1 now costs about 15 % more than on the schematic, most of it the
wiring capacitors.

The largest costs left are the 16 offset samples (about 200 CPU-min) and the
trim search, which every bench that trims runs again at its corner: 22
searches in one CI run, about 130 CPU-min. The three trim_sequence runs are
scheduled last and take 16 minutes each on a loaded machine, so the run ends
on a tail in which most cores are idle. These are the next causes to cut.
In the CI run above, 3 of the 32 modulator runs stopped on "timestep too
small" and were repeated with Gear integration (4 of 26 in the first cut).
A Gear retry gives the same mean as the trapezoidal rule within
0.0001 % FS (T5 of the design review), so a retried run counts.
The integration settings and the accuracy that they were checked against are
in ``doc/notes/simulation-speed.md``.
