# Stability testbench on the extracted int1

## Failure

Once signoff/clasp_delta.toml gave int1 its layout, the stability testbench found no operating point at tt: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node voltage became nan. The same deck with the schematic int1 converged in 12 s.

## Cause

The deck used the KLU solver, which an earlier version needed at ss_cold. The extracted int1 adds some 900 wiring capacitors. With the capacitors removed from the extracted netlist, KLU converged. Half of them were enough to make it fail, but neither quarter of that half was, so the trouble lies in the matrix that they add up to, not in one net. The default solver converged at tt and ff_hot on the extracted netlist, but not at ss_cold.

## Fix

The deck now uses the default solver with `.options rshunt=1e9`, 1 nS from every node to ground. Tried on the operating point alone, this converges at tt, ss_cold and ff_hot, and moves the virtual grounds of path b from 0.5999 V to 0.5978 V at tt. The deck also includes cells/int1.sp, so that op-amp 1 and int1_network of path a stay schematic while path b uses the extracted int1, and it prints which netlist int1 came from.
