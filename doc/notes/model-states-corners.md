# The model's x2 against the transistors away from tt

## Failure

The row model_states compares the rms and peak of x1 and x2 and the bit transitions in mod_trim's window with the real-number model at the same code and input. In the clean-clone CI run of commit c36e641 (int1 extracted, int2 from its schematic) it read +2.8 % and +3.0 % at tt, but -10.5 % and +11.4 % at ss_cold and -17.0 % and +5.6 % at ff_hot, against +/-5 %. Every worst case is in x2. At ff_hot and +0.5 FS the transistors' x2 had 0.176 V rms and 134 bit transitions in the window, the model's 0.146 V and 156. x1 agreed within 5 % in every run, and the DC means within 0.08 % FS (model_agreement).

## Cause

Not traced. The model takes int2's resistances and bank, op-amp 2's gain and bandwidth and the quantizer's delays from block simulations of the same netlists, so the error lies in something that the model leaves out or simplifies at the corners: a single pole for op-amp 2, the comparator's decision time at small overdrive, or the DAC drivers' edges. The rails are not involved (no clock on a rail in any run).

## Open

The row stands in signoff/pending with these figures.
