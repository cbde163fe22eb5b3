# Held-voltage RC against the AC RC

## Failure

The RC that the trim procedure computes from held voltages read 0.16 % to 0.28 % below the RC of the AC analysis at the same code at tt, ss_cold and ff_hot. With the input switch widened three times for the gain error (input-switch-share.md), the same comparison read -0.45 %, -0.52 % and -0.38 % at codes 13, 4 and 24.

## Cause

The sequencer opened the input switches through RESET. Node RA, between Rin and its switch, then charged to the input level, and when the switch closed at the start of INTEGRATE its charge went into the virtual ground, as if the integration had lasted Rin C_RA longer. The three figures above give C_RA of about 57 fF with the wider switch, most of it junction capacitance of the switch.

## Fix

The input switches now stay closed through RESET, so RA sits at the virtual ground, and the integration starts when the reset switches open. The held-minus-AC figures became -0.075 % at tt, -1.087 % at ss_cold and +0.041 % at ff_hot.

At ss_cold a second effect appeared. Through RESET the input current (0.46 uA at +Vtest) flows through the reset switch, which is about 3 kOhm at ss_cold (wn 4u, wp 8u, l 0.3u at 0.6 V), and leaves that drop on C1 when the switch opens. It counts as R_reset C1 = 13 ns of extra integration, 1.1 % of the 16 clocks, and about a quarter of that at tt and ff_hot. With the reset switches four times wider (wn 16u, wp 32u) the ss_cold comparison read -0.015 %. The reset switches now have that size, in the schematic and the drawn int1 (trim-held-extracted.md).

On the extracted int1 with the narrow reset switches the comparison read -0.46 % at tt, -1.52 % at ss_cold and -0.31 % at ff_hot. With the wide reset switches and the test-pin tracks moved away from DA and DB it reads +0.14 % at tt, -0.07 % at ss_cold and +0.17 % at ff_hot (trim-held-extracted.md).

## Runs

The figures after the fix are rc_held_minus_ac_pct of `signoff sim signoff/clasp_delta.toml trim --corner C`; those on the extracted int1 are from the same command on commit e78537c (narrow reset switches) and dd3d592 (wide ones), and from `signoff sim signoff/crossed.toml trim` on e78537c for the crossed corners. The figures before it and with the wider reset switches came from the held_pair and ac_rc methods of trim/trim.py on the same netlist at the chosen code, with the sequence before the fix or the netlist edited.
