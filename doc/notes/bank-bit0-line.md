# Bit 0 and the first trim step

## Failure

With both banks re-centred on 35 fixed units, bit 0 of each bank was first placed on the centre row of the array, beside its point image, as the 40-unit array had it. The trim bench on the extracted int1 (`signoff sim signoff/clasp_delta.toml trim --corner tt`, working tree of 41ce050) then chose code 15, but its largest RC step was 2.99 %, from code 0 to code 1, against the 3 % limit. Every step that sets bit 0 was about 0.15 % larger than its neighbours.

## Cause

Each top plate reaches its bus through a Metal4 line under its own bank's bottom-plate strip, so the line's capacitance to the output adds to its bit. Bit 0's line ran from the centre row to the buses, about 60 um for a single unit, which made bit 0 about 7 % larger than a unit. With 35 fixed units the first step is already 2.83 % of the bank.

## Fix

Bit 0 of each bank sits on the north row next to the buses, and its point image, a fixed unit of the same bank, on the south row. A single unit's position costs no matching worth speaking of. The steps of the extracted int1 are then 1.39 % to 2.85 % at tt and 1.33 % to 2.84 % at ff_hot (`signoff sim signoff/int1.toml steps`, working tree of da94abf), and those of int2 2.73 % to 2.79 % at most over tt, ss_cold and ff_hot (`signoff run signoff/int2.toml`, the same tree).
