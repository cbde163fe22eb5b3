# Coupling between the bank's bit nodes

## Failure

The first drawing of the C1 array ran the top-plate nets as TopMetal1 lines in the channels between columns, over Metal4 buses that crossed the whole array. It passed DRC and LVS, but on the extracted netlist the step from code 7 to code 8 was 3.54 %, above the 3 % limit of the trim steps (an AC sweep of the 32 codes on the array alone, tt).

## Cause

The extracted netlist held 10 fF to 30 fF between pairs of bit nodes and between bit nodes and the virtual grounds. An open bit sits at the output and a closed one at the virtual ground, so every such capacitance is a part of C1 that depends on the code, up to a third of a unit.

## Fix

Each top plate drops in its channel to a Metal4 line under its own bank's strip, and the bit-node and virtual-ground buses are Metal3, each only as long as it must be, with grounded Metal3 shields between them. A capacitance from a bit node to a grounded shield does not depend on the code. The same sweep then gave steps of 1.36 % to 2.63 % at tt, ss_cold and ff_hot, and the array became 164 um wide instead of 235 um.
