# Run time on the extracted int1

## Failure

The first mod_dc run at tt on the extracted int1 took 1094 CPU-s, against 594 CPU-s for the same run on the schematic (`signoff sim signoff/clasp_delta.toml mod_dc --corner tt`, both at once on the same machine). At that rate the 16 offset samples alone would take about 290 CPU-min, and CI would reach its time limit.

## Cause

Magic writes every finger of a multi-finger transistor as a device of its own, and adds the drawn dummies. The extracted int1 held 197 MOS instances where the schematic has 82 (op-amp 1's output stage alone is 64 fingers), and ngspice evaluates PSP103 once for each instance at every Newton iteration. The 906 wiring capacitors cost much less: on the first 3 us of the same deck, removing them took 101 CPU-s to 93 CPU-s, while the schematic took 63 CPU-s.

## Fix

`layout/merge_fingers.tcl` writes the extracted netlist again with the fingers of each transistor (same gate, bulk, drain and source nets, length and finger width) as one instance with ng, as the schematic writes them, and with the junction areas and perimeters summed on the nets they belong to. Dummies, whose terminals all sit on one net, are dropped. Every wiring capacitor stays. The configurations name the result as int1's `extracted` netlist, which signoff matches against the schematic before it simulates it. On the same 3 us deck with Gear integration the merged netlist took 86 CPU-s against 127 CPU-s for the netlist as Magic wrote it.
