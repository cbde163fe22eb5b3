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
   * - one code of the trim search at tt: 0.5 ns largest step, then 10 ns
       and the transient operating point straight away
     - 64 and 12 CPU-s
     - ngspice with ``rusage all`` on the code-10 deck of the CI run of
       74e555f and on a copy with the two changes
       (``doc/notes/simulation-speed.md``)
   * - trim search at one corner, five codes, after that change
     - 57 to 62 CPU-s (66 to 70 CPU-s in the CI run of afe52bd)
     - ``search_cpu_s`` of ``signoff sim signoff/clasp_delta.toml trim
       --corner tt,ss_cold,ff_hot`` on commit 422302b
   * - stability at codes 0 and 31 in every mode, three corners
     - 1 235 CPU-s as one deck, 286 CPU-s as two decks
     - ``signoff sim signoff/clasp_delta.toml stability --corner
       tt,ss_cold,ff_hot`` on the working trees of commits 422302b and
       afe52bd, user time of ``time``
   * - whole CI run, faster trim search, stability in every mode as one deck
     - 524 CPU-min (96.8 min of wall time)
     - ``.ci/run`` in a clean clone of commit afe52bd on 8 cores, user time
       of ``time``; exit 0
   * - whole CI run, stability as two decks
     - 461 CPU-min (75.5 min of wall time)
     - ``.ci/run`` in a clean clone of commit 8664838 on 8 cores, user time
       of ``time``; exit 0, SIGNOFF PASS for int1 and crossed, SIGNOFF OPEN
       for clasp_delta
   * - block simulations of the real-number model at one corner
     - 19.6 to 29.1 CPU-s
     - ``blocks_cpu_s`` of the nine model_sndr and mod_trim runs of the CI
       run below
   * - the model over 2^15 samples and 512 cycles of settling, Icarus
     - 41 to 46 s
     - single model_sndr runs at tt, ss_cold and ff_hot with another
       simulation beside them (``doc/notes/real-number-model.md``)
   * - whole CI run with the model, the sequencer's benches and flow, and
       their faults
     - 393 CPU-min (61.9 min of wall time)
     - ``.ci/run`` in a clean clone of commit fbdd9e9 on 8 cores, user time
       of ``time``; exit 0, SIGNOFF PASS for int1, crossed and clasp_delta
   * - the same run again, documents changed only
     - 469 CPU-min (75.6 min of wall time)
     - ``.ci/run`` in a clean clone of commit 9d6af71 on 8 cores, alone on
       the machine; exit 0, SIGNOFF PASS for all three, every figure the
       same as in the run of fbdd9e9
   * - mod_dc at tt with both integrators extracted: two attempts that
       stopped at 7.7 us of 30.3 us
     - 589 CPU-s (9.9 min of wall time)
     - ``/usr/bin/time -v signoff sim signoff/clasp_delta.toml mod_dc
       --corner tt`` on the working tree of 6d685fc, with other runs on the
       machine (``doc/notes/modulator-extracted-int2.md``)
   * - its Gear attempt alone, again to 7.7 us
     - 334 CPU-s (6.1 min of wall time)
     - ``/usr/bin/time -v ngspice -b`` on a copy of that run folder, with
       other runs on the machine
   * - whole CI run with int2 drawn (int2.toml), the loops opened on the
       extracted int1, the five-run SNDR and the state comparison
     - 678 CPU-min (120.1 min of wall time)
     - ``.ci/run`` in a clean clone of commit c36e641 on 8 cores, user time
       of ``time``, with single-bench runs beside it for about 35 minutes
       of its first hour; exit 2
   * - whole CI run on both integrators extracted, with the clock guard,
       the modulator runs keeping only their tables' vectors, and the
       model's DAC leg delays
     - 652 CPU-min (101.1 min of wall time)
     - ``.ci/run`` in a clean clone of commit 06a11dc on 8 cores, user time
       of ``time``; exit 0, SIGNOFF PASS for int1, int2 and crossed, SIGNOFF OPEN for clasp_delta
   * - whole CI run with each stability mode's operating point found once,
       and the quantizer's and rails' block decks beside the others
     - 577 CPU-min (92.6 min of wall time)
     - ``.ci/run`` in a clean clone of commit b81063c on 8 cores, user time
       of ``time``, with simulations of another worktree beside it for
       about 50 minutes of its rows; exit 0, the same verdicts and figures
       as the run of 06a11dc
   * - whole CI run with the test-pin resistors of int1, RESET's operating
       point found from INTEGRATE's, and the stability rows at ff_cold
     - 347 CPU-min (54.1 min of wall time)
     - ``.ci/run`` in a clean clone of commit ddf56ed on 8 cores, user time
       of ``time``, alone on the machine but for a few seconds of ngspice;
       exit 0, SIGNOFF PASS for int1, int2 and crossed, SIGNOFF OPEN for
       clasp_delta
   * - the same run again, documents and comments changed only
     - 348 CPU-min (56.5 min of wall time)
     - ``.ci/run`` in a clean clone of commit 18ac405 on 8 cores, user time
       of ``time``, alone on the machine; exit 0, the same verdicts and
       every figure the same as in the run of ddf56ed

The whole CI run on the extracted int1 took 92.5 minutes on 8 cores (commit
74e555f), and 97.9 minutes in the CI run of commit cf6ac2c, above the 90
minutes that the project allows itself. Two causes were cut:

- The trim search, which every bench that trims runs again at its corner
  (22 searches a run), took the 0.5 ns print step as its largest time step
  and spent 5 400 Newton iterations on an operating point that always ended
  as a transient one. With a 10 ns largest step and the transient operating
  point straight away it costs a sixth as much, with the same codes and held
  pairs (``doc/notes/simulation-speed.md``).
- The stability bench at codes 0 and 31 in every mode first ran as one deck,
  in which path b's copies took part in all 16 operating points. With the
  Miller-capacitor fault planted, the deck at ss_cold needed source stepping
  on every sweep, and the fault check alone took 21.8 minutes at the end of
  the CI run of afe52bd, which took 96.8 minutes. As two decks the bench
  costs a quarter as much with the same margins
  (``doc/notes/stability-codes-and-modes.md``).

The clean-clone CI run of commit 8664838, with both changes, took 75.5
minutes and 461 CPU-min on 8 cores: 72 minutes for the rows of
``signoff/clasp_delta.toml`` (int1.toml and crossed.toml beside them) and
3.2 minutes for the fault check. That is 14.5 minutes inside the 90 that the
project allows itself. The run was alone on the machine.

Magic writes every finger of a transistor as a device of its own, which made
the int1 netlist 197 MOS instances against the schematic's 82 and a modulator
run nearly twice as slow. ``layout/merge_fingers.tcl`` merges them again
(``doc/notes/extracted-finger-devices.md``), and a modulator run on the
extracted int1 now costs about 15 % more than on the schematic, most of it the
wiring capacitors.

The clean-clone CI run of commit fbdd9e9 adds the real-number model (its
block simulations in each of the six mod_trim runs, three model_sndr runs),
the sequencer's testbench, reset test and OpenROAD flow, and the faults of
the ELD resistor and of the integration count. It took 61.9 minutes and
393 CPU-min: 56.8 minutes for the rows of ``signoff/clasp_delta.toml`` and
4.2 minutes for the fault check. The block simulations cost about 25 CPU-s
a run and the model under a minute, small against a modulator run. One
model_sndr run at tt (``make model-sndr``, 2.6 CPU-min) shared the machine
with the first four minutes of this CI run. The same work, run again alone
on commit 9d6af71, which changed documents only, took 75.6 minutes and
469 CPU-min (68.9 minutes for the rows, 5.9 for the fault check), with every
figure the same. The CPU time of the same runs thus varies by a fifth from
one CI run to the next on this machine, for a cause that was not traced, and
the slower run left 14 minutes inside the 90.

The largest cost left is the modulator runs themselves, about 12.5 CPU-min
each for 384 cycles on the extracted int1: 32 a run, 16 of them the offset
samples, about 400 CPU-min. The three trim_sequence runs are scheduled last
(the project's own rows follow the specification's), so the run ends on a
tail in which most cores are idle. In the CI runs of afe52bd and of
fbdd9e9, 3 of the 32 modulator runs stopped on "timestep too small", each
time at a node of the bias block (in fbdd9e9: mod_offset sample 8 on
xbias.pgate at 1.47 us, mod_trim at tt and +0.5 FS on xbias.nref at 18.0 us,
trim_sequence at ff_hot on xbias.nref at 6.4 us), and were repeated with
Gear integration, which nearly doubles a run. The last run to finish was
the trim_sequence run at ff_hot, whose Gear retry took 10 minutes, the last
4.5 of them alone on the machine.
Two changes tried against it are in ``doc/notes/bias-internal-nodes.md``. A Gear retry gives the same mean as the trapezoidal rule
within 0.0001 % FS (T5 of the design review), so a retried run counts. The
bias block's nodes and the cost of a modulator run are the next causes to
cut.
The integration settings and the accuracy that they were checked against are
in ``doc/notes/simulation-speed.md``.

The CI run of commit c36e641 took 120.1 minutes, above the 90 that the
project allows itself: 95 minutes for the rows and 23.6 for the fault check.
It used the cores for 678 CPU-min, 5.6 of the 8 on average, so most of the
excess is tails in which few runs are left:

- 5 of 35 modulator runs stopped on "timestep too small" at a rising clock
  edge (mod_offset samples 2, 3 and 8 at 19.5, 15.4 and 16.9 us, startup at
  ss_cold at 7.695 us, trim_sequence at ff_hot at 5.2 us) and were run again
  with Gear integration, which doubles a run. The last of them,
  trim_sequence at ff_hot, ran from 18:52 to about 19:15 with most cores
  idle, after every other row had finished. These are the stops of
  ``doc/notes/bias-long-runs.md``, which no change of the bias block has
  moved so far.
- The stability bench with the loops opened on the extracted int1 costs
  7 to 15 minutes a corner against about 1.6 CPU-min before. At tt and
  ss_cold every operating point of path a fails dynamic and true gmin
  stepping before source stepping finds it. Skipping gmin stepping
  (``.options gminsteps=0``) was tried on copies of the tt and ff_hot decks
  and left two operating points to a failed transient, so it was not kept.
- In the fault check signoff ran two corners of each fault at once. The ELD
  fault's model_sndr ran its five model runs one after the other, 12 minutes
  a corner, so the check took two such waves. The five model runs, and the
  two decks of the stability bench, now run side by side, which was checked
  with ``signoff sim`` at one corner each and not yet in a whole CI run.

mod_dc at tt on the extracted int1 with int2 from its schematic took 18.6
minutes of wall time in that CI run, beside seven other runs on 8 cores.

The stops at clock edges came from single time steps across a whole edge
(``doc/notes/clock-edge-steps.md``), and the bench's clock now has a guard
source that puts corners before and inside every edge, so a missed
breakpoint no longer leaves one long step there. With it, mod_dc at tt on
both integrators extracted ran all 30.3 us on the trapezoidal rule in 1141
CPU-s (19.0 CPU-min, ngspice on the deck of commit e3fda9b with other runs
on the machine). The guard costs 5 % in the first 3 us of the same deck
(``rusage all``, both decks side by side): 22 002 Newton iterations and
103 CPU-s with it, 20 892 and 98 CPU-s without.

In the CI run of 06a11dc the rows took 79 minutes (00:25 to 01:43) and the
fault check 21.7 minutes. One modulator run of 32 needed the Gear retry. Most
of what is left above 90 minutes is the stability bench at ss_cold, 18
minutes in the rows and again in the Miller fault, where it is the longest
run of the fault check: every AC sweep finds its own operating point, and at
ss_cold each of them goes through dynamic gmin stepping, because the PSP103
model has no Newton step limiting. That cause is not yet mended.

The cause was that ngspice sets the circuit up afresh for every analysis of a
control section, so every sweep started its operating point from zero. Each
mode's operating point is now found once, in a deck of its own, and handed to
that mode's sweeps as nodesets on every node
(``doc/notes/stability-speed.md``). ``signoff sim signoff/clasp_delta.toml
stability --corner ss_cold`` then took 1.1 minutes and 3.3 CPU-min, with
every margin within 0.001 degree of the CI run of 06a11dc, and the three
corners of the Miller fault took 4.4 minutes on a loaded machine. The block
simulations of the model now run the quantizer's three decks in a second
process beside the integrators' decks: 61 s of wall time at tt against about
2 minutes, with the same figures (``signoff sim signoff/clasp_delta.toml
model_sndr --corner tt`` on the working tree that became commit ab00efe). Because the
fault check gives each fault two corners at once, the ELD fault's model_sndr
runs in two waves, and each wave is now about a minute shorter.

The clean-clone CI run of commit b81063c, with both changes, took 92.6
minutes and 577 CPU-min of its own, against 101.1 minutes and 652 CPU-min for
06a11dc: 1.6 minutes to build, 82.8 minutes for the rows and 8.3 minutes for
the fault check, in which the Miller fault took 2.5 minutes and the ELD
fault, the longest, 8 minutes. Other simulations shared the 8 cores with its
rows: short ngspice runs of a few seconds each, up to four at once, from the
4th to the 50th minute, and two 160 us modulator runs at full priority from
the 36th to the 51st minute (then at the lowest), about 30 CPU-min of the
machine's time in all. Without them the rows would have taken about 4 minutes
less, by the CPU time they took. The whole run thus came out 2.6 minutes
above the 90 that the project allows itself, and an undisturbed run is
expected at about 88 minutes, which is not yet shown. The largest costs left
are the 22 whole-modulator runs of 384 clocks, 17 to 22 minutes each, and
the three trim_sequence runs, 15 to 16 minutes, which start last.

The clean-clone CI run of commit ddf56ed took 54.1 minutes and 347 CPU-min:
49.2 minutes for the rows of ``signoff/clasp_delta.toml`` and 4.1 minutes
for the fault check. Its trim searches took 34.7 to 44.4 CPU-s
(``search_cpu_s``) against 57 to 70 CPU-s in the runs above, so this machine
ran the same work about 1.5 times as fast, and its minutes cannot be set
against theirs. The CI run that landed commit 450b545 took 114.6 minutes.
The commit adds the stability bench, the trim and the reset sweep at ff_cold
to ``signoff/crossed.toml``, whose rows took 2.7 minutes beside the other
configurations, and the stability bench now finds RESET's operating point
after the other modes' instead of beside them. 1 of the 32 modulator runs
needed the Gear retry (trim_sequence at ss_cold, at 22.7 us).
