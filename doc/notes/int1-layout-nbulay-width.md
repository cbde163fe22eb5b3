# nBuLay slivers at the PMOS well taps

## Failure

The first DRC run of the drawn int1 reported NBL.a (nBuLay width under 1.0 um) at four well taps of the upper PMOS row. Each error was a piece about 0.6 um wide beside an ntap1.

## Cause

The ntap1 PCell draws nBuLay 0.24 um around its active area, and the kit's deck also generates nBuLay inside every NWell, 1.0 um in from its edge. The NWell drawn around each PMOS ended 0.4 um below the tap, so the generated layer and the tap's own nBuLay overlapped in part and left a narrow notch.

## Fix

The NWell of every PMOS now reaches 1.6 um beyond the tap (3.8 um behind the source bar), so the generated nBuLay covers the tap's. The ntap1 is drawn 1 um square, as the kit needs for NBL.a.
