# Op-amp 1's common-mode loop and the tester on the test pins

## Failure

In RESET, INTEGRATE and HOLD the test switches connect the outputs of op-amp 1 to ATP and ATN, which the benches load with a tester of 10 pF and 10 MOhm. With fast transistors at 1.32 V and -40 C (corner ff_cold of signoff/crossed.toml, rppd and MIM at bcs), the stability bench read these margins for the common-mode loop, codes 0 / 31, on commit e35fe67 (`signoff sim signoff/crossed.toml stability --corner ff_cold`, int1 and int2 extracted):

| mode | pm_cmfb1 (deg) | crossing (MHz) |
|---|---|---|
| run | 58.99 / 59.02 | 8.6 |
| INTEGRATE | 55.15 / 55.04 | 7.4 |
| HOLD | 55.53 / 55.47 | 7.3 |
| RESET | 54.34 / 54.31 | 7.2 |

With the input switches closed, RESET found no operating point at ss_cold from the bench's generic guesses, not even by a transient, so its guess deck now starts from the INTEGRATE point. The same commit read 55.39 degrees at ff_hot, where the CI run of b81063c, with RESET still set with the input switches open, had read 55.21. The locked corners run ff only at 85 C, where the crossing is lower.

## Cause

The switches (1 um / 2 um at 0.3 um) have 1.9 kOhm at ff and -40 C, so near the common-mode crossing much of the pin's 10 pF loaded each output. With 0.1 pF on the pins, every variant of the test path below read 57.8 to 57.9 degrees in RESET at ff_cold. In RESET the crossing is 7.2 MHz at -40 C against about 5 MHz at 85 C (5.3 MHz on the fixed int1), so only the cold corner lost the margin.

Each device alone, with 10 mV across it at 0.6 V and the switch closed (an operating point in ngspice outside the project's benches), has this resistance in kOhm:

| device | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|
| switch 1 um / 2 um | 4.0 | 18.1 | 2.4 | 1.9 |
| switch 4 um / 8 um | 0.90 | 3.8 | 0.57 | 0.43 |
| rppd 1 um x 29.17 um | 7.56 | 8.24 | 6.89 | 6.75 |

## Attempts

Each was run on a copy of the extracted int1 of commit ff2eab4 with the change edited into its netlist and into a matching schematic, through copies of signoff/clasp_delta.toml and signoff/crossed.toml that name them (`signoff sim CONFIG stability` or `trim`). The trim figure is the held RC estimate against the AC one (rc_held_minus_ac_pct), which was -0.05 % at ss_cold on the unchanged int1.

| change | pm_cmfb1 at ff_cold | trim | result |
|---|---|---|---|
| 10 kOhm in series with the unchanged switch | 59.0 (run), 59.5 in RESET, least 57.1 over 0.1 to 10 pF | held RC +1.0 % at tt and +2.2 % at ss_cold against AC, codes 14 and 6 instead of 15 and 7, int2_rc_trimmed -3.61 % and -3.98 % | rejected |
| 5 kOhm in series with the unchanged switch | 59.0, least 56.6 over 0.1 to 10 pF | +0.31 % at tt and +0.67 % at ss_cold, same codes | not kept, because the path at ss_cold grew to 23 kOhm |
| common-mode pair degenerated: its tail split into two 10 uA halves with 20 kOhm between the sources | 60.7, crossing 3.2 MHz, least 60.7 over 0.1 to 10 pF, 60.65 at ff_hot | none | rejected: the int1_reset sweep's common-mode error rose from 7 to 14 mV to 21 to 50 mV at the crossings, and ss_rcmin_cold found no operating point |
| the same with 10 kOhm | 58.95 | none | not pursued |
| switch 4 um / 8 um with 7.5 kOhm in series | 59.0, least 56.7 over 0.1 to 10 pF | +0.23 % at tt and +0.11 % at ss_cold | kept |

The light loads were run by repeating the sweep decks of a finished bench run with three to five of 0.1, 1, 2, 3, 4 and 5 pF on the pins, in a copy of benches/stability_paths.inc. The capacitors do not move the operating point, so the nodesets of the 10 pF run still hold.

## Fix

XSTA and XSTB are four times wider (4 um / 8 um at 0.3 um), and XRTA and XRTB (rppd, 7.5 kOhm) sit between them and the pins. The resistor now sets the isolation, and the path to the pin (7.2 kOhm at ff_cold, 12 kOhm at ss_cold) stays below the 18 kOhm that the small switch had at ss_cold, so the held voltage still settles in the five clocks before the trim bench reads it. layout/int1.py draws the two resistors at the east end of the passives row. The switch ends TA and TB take the tracks beside the rail that the pins had, and ATP and ATN take the last tracks of the far channel.

Figures of the drawn int1 on commit b0a495b (`make netlist`, then `signoff sim signoff/clasp_delta.toml stability --corner tt,ss_cold,ff_hot` and `signoff sim signoff/crossed.toml stability --corner ff_cold`), in degrees:

| row | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|
| pm_opamp1 | 65.42 | 73.94 | 59.16 | 62.17 |
| pm_opamp2 | 86.60 | 95.96 | 79.72 | 85.40 |
| pm_cmfb1 | 63.95 | 68.01 | 59.85 | 59.02 |
| pm_cmfb2 | 62.80 | 64.47 | 60.23 | 57.88 |

At ff_cold the common-mode loop of op-amp 1 reads 59.47 / 59.41 in RESET, 60.34 / 60.23 in INTEGRATE and 60.86 / 60.79 in HOLD, and its run mode (59.02) is now the least. Over lighter testers it reads at least 56.8 at ff_cold (1 pF) and 57.8 at ff_hot (2 pF).

pm_opamp1 fell from 64.85 to 59.16 degrees at ff_hot, in RESET, where op-amp 1 crosses at 38 MHz. There the 2.4 kOhm path to the 10 pF pin had loaded the outputs almost as a resistor, and the lighter testers below show the same loss without it. The trim search on the drawn int1 chose the same codes as before at tt, ss_cold and ff_hot (15, 7 and 26), with the held RC 0.21 %, 0.09 % and 0.23 % above the AC figure (`signoff sim signoff/clasp_delta.toml trim`).

## Whole run

The clean-clone CI run of commit ddf56ed gave the same stability figures to the printed digits, met every row of the specification at tt, ss_cold and ff_hot and every row of signoff/crossed.toml, and caught the Miller fault at 38.7 to 51.3 degrees. The project's row model_states, which stands in signoff/pending, read +27.85 / -8.47 % at tt, +13.97 / -16.43 % at ss_cold and +5.96 / -2.68 % at ff_hot (+0.5 / -0.5 FS), against +26.42 / +1.37 %, +16.50 / -15.69 % and +10.78 / -3.95 % in the run of 06a11dc. The worst figure of each corner rose by 5 % of itself at tt and fell at ss_cold and ff_hot. The test switches are open in those modulator runs, and one 320-clock window of the model's own x2 moves by 5 % to 10 % (1 sigma) from the next (model-states-corners.md).

## Light tester

With 0.1 pF on the pins instead of 10 pF, op-amp 1's differential loop in RESET at ff_hot reads 54.6 degrees at code 31 (56.9 with 1 pF, 58.2 with 2 pF and 58.8 with 4 pF), against 55. The int1 of commit e35fe67 reads 54.9 the same way, because almost no current flows in the test path to a light pin, so this margin belongs to op-amp 1 in RESET. No row runs the stability bench with less than 10 pF on the pins. The item stands in signoff/pending as pm_opamp1_light_tester.
