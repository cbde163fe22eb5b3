# Held voltage against what int2 can hold

## Limit

In HOLD, DAC2 keeps running and holds x2 only while x1 stays under about 1.9 units. At 0.16 V a unit that is 0.304 V differential, and trim/trim.py now refuses a held voltage above it (it refused only above 0.5 V, 3.1 units, before). With Vtest at 0.10 V the held voltage is Vtest 16 T / RC, so the limit is reached on a code whose RC is 16 % below nominal (411 ns).

## Failure

Both banks now have 35 fixed units, so a code step is a larger share of the RC than with 40, and the codes that the search visits first lie further from nominal. At tt the search visited 16, 8, 12, 14 and 15, and code 8 held 0.298 V, 2 % under the limit (model_sndr at tt, merged tree of commit 5535592).

At ff_hot the RC is about 18 % short, and the first code that the search measures, 16, held 0.3054 V. The procedure refused it, so `signoff sim signoff/clasp_delta.toml model_sndr --corner ff_hot` stopped with "trim failed, no code chosen: held voltage V(+Vtest) = -0.3054 V is outside 0.1 V to 0.304 V in magnitude". The trim bench stopped the same way at ff_hot (`signoff sim signoff/clasp_delta.toml trim --corner ff_hot`). mod_trim, startup, startup_quarter and trim_sequence run the same search first and were not run. At ss_rcmin_cold, where the RC is shorter still, the trim refused a held 0.3124 V (`signoff sim signoff/crossed.toml trim --corner ss_rcmin_cold`).

## Fix

Vtest is now 0.09 V. The held voltage scales with it, so code 16 holds about 0.275 V at ff_hot and 0.281 V at ss_rcmin_cold, and the limit is reached on a code whose RC is 24 % below nominal. The lower limit of 0.1 V is met by every visited code, because the search never measures above code 16 before it has found the RC at or below nominal there, and code 16 holds about 0.19 V at ss_rcmax_hot. The trim_sequence bench drives the same +0.09 V. The search order was left as it is, because starting higher costs one more measurement on every die.

`signoff sim signoff/clasp_delta.toml trim --corner ff_hot` on the working tree of commit f9da8cd chose code 26 with a held pair of -0.2302 V and +0.2300 V at nominal RC, and 5 codes left above it.
