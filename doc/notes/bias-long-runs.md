# Long modulator runs and the nodes that ngspice names

## Failure

Whole-modulator runs longer than about 40 us stopped on "timestep too small". Eight runs of 173 us to 330 us at tt and ss_cold stopped between 18 us and 59 us, each at a rising clock edge, with the trapezoidal rule and with Gear, with the sequencer in d_cosim and with fixed RUN levels. The nodes named were `xdut.xbias.nref` and `xdut.ib1`, so the bias block was suspected.

After the merge of the drawn int2 (commit 5535592, int2 extracted, both banks on 35 fixed units), the mod_dc deck itself stops at tt: `signoff sim signoff/clasp_delta.toml mod_dc --corner tt` stopped at 7.695 us on the trapezoidal rule (cause unrecorded) and again on the Gear retry (on `xdut.xbias.nref`). 7.695 us is the start of the rising clock edge 98.5 clocks in, the edge named in clock-pad.md, and the last time point that ngspice accepted is that edge's breakpoint. The step at the stop is 1.25e-20 s. This deck is the quick case that the runs below use.

## What the bias nodes do at a clock edge

An 8 us run of the mod_dc deck of commit 2d3eb89 at tt, with the bias nodes saved, shows them quiet at the rising edge at 7.930 us:

| node | largest change within 30 ns of the edge |
|---|---|
| NREF, IBIAS, NMIRROR | under 0.1 uV |
| PGATE | 0.3 uV |
| IB1 | 3.3 uV |
| IB2 | 109 uV |
| VCM | 29 uV |

No bias node swings, rings or couples strongly enough to stop a solver.

## Why the bias block is named

ngspice names the first node, in the order of its node list, whose change between two Newton iterations exceeds the tolerance (NIconvTest in src/maths/ni/niconv.c). The order is the order in which the expanded netlist first uses each node, and xbias is the first instance in cells/clasp_delta.sp, so NREF, IBIAS and the bias outputs come first. When Newton fails on the whole matrix, these nodes are the first to be reported, wherever the trouble is.

## Runs

Each run is the mod_dc deck at tt, as signoff wrote it, changed only as the table says, and run with ngspice to 8 us unless the table says otherwise. The merged tree is commit 5535592. The 160 us deck is the mod_dc deck with benches/modulator_long_run.inc in place of benches/modulator_run.inc.

| run | result |
|---|---|
| commit 2d3eb89, xbias moved to the end of clasp_delta (160 us deck) | stopped at 1.530 us, 6 ns after a rising edge, cause unrecorded; in the committed order the same netlist ran past 8 us (the run above) |
| merged tree, committed | stopped at 7.695 us, cause unrecorded |
| merged tree, xbias moved to the end | stopped at 7.695 us on `clk` |
| merged tree, sequencer replaced by fixed RUN levels | stopped at 7.695 us on `xdut.xbias.nmirror` |
| merged tree, the bias block replaced by ideal 10 uA sources into IB1 and IB2 and a 200 kOhm divider with 1 pF for VCM | stopped at 7.695 us on `xdut.ib1` |
| merged tree, the clock made without corners (a tanh of a sine, about 0.5 ns edges), so that it sets no breakpoints | stopped at 0.814 us, during the supply ramp and away from a clock edge, cause unrecorded |
| merged tree, int2's schematic (cells/int2.sp of the merge) in place of its extraction | ran past 8 us |
| merged tree, the clock source delayed by 1 ps | ran past 8 us; the same change in the 160 us deck stopped at 15.352 us, the rising edge 196.5 clocks in, on `xdut.xbias.nref` |

Moving the bias block changes the named node and not the time of the stop, and the stop stays without the sequencer and without any bias transistor. A clock edge 1 ps later moves it to another edge, int2's schematic in place of its extraction lets the deck pass that edge, and clock-pad.md records the same edge stopping and passing as the clock's pad network changed. The stops follow the timing of the clock edge and the whole netlist, not a node of the bias block. In the stops on the merged tree the last accepted time point is the breakpoint at the start of the rising edge, and the step after it is cut down to the floor of 1e-19 s that the 10 ns largest step sets, where Newton still fails.

## Attempts in the bias block

| attempt | change | result |
|---|---|---|
| 1 | 2 pF MIM from PGATE to VDD, 1 pF MIM from IB1 and from IB2 to VSS, so that a kick on one op-amp's bias line stays off the other | mod_dc at tt (`signoff sim`, merged tree) stopped at 7.695 us with either method, as without the capacitors; the 160 us deck at tt stopped at the same time. Not kept |

No further change of the bias block was tried, because the runs above show no fault there to mend. The block is as before and the Gear retry in benches/modulator.tcl stays.

## Cause

Found later and outside the bias block: ngspice's pulse source sometimes misses the breakpoint at the end of a clock edge, one time step then spans the edge, and Newton diverges to NaN in the quantizer's clock buffers. NREF, IBIAS and NMIRROR were named only because they head the node list, and every node was NaN (clock-edge-steps.md).
