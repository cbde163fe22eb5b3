# Pin boxes and TopMetal1 tabs in the first int1 layout

## Failure

Besides the nBuLay slivers, the first DRC run of int1 reported Pin.f_M4 at 31 port labels and TM1.a at the tab that brings out the top plate of the Miller capacitor XCC1.

## Cause

Each port's Metal4.pin box was 0.4 um square and sat on the end of its track, 0.005 um past the metal. The TopMetal1 tab was drawn 1.64 um wide, exactly the rule. Where it met the plate, the PCell's TopMetal1 edge has a step of a few nm, and the deck measured 1.55 um across the joint.

## Fix

Pin boxes are 0.3 um square and lie inside their track. The tabs are 1.8 um wide.
