# Nodesets of the int1 reset sweep

## Failure

benches/int1_reset.sp starts its supply sweep from the upper rail with nodesets on op-amp 1's inner nodes, written with the schematic's names (`xdut.xoa.d1`, `xdut.xoa.d2`, `xdut.xoa.cm`, `xdut.xoa.pc`, `xdut.xoa.su`). signoff/crossed.toml simulates the extracted int1, which names those nodes `xoa_d1` and so on. ngspice ignored the five nodesets with a warning, the run went on, and the crossed reset rows were judged on sweeps that did not start where they were meant to.

## Fix

The nodesets use the extracted names. After each sweep the deck reads back every node that a nodeset or a figure names, in two vectors, and adds zero times both to the figure. A node missing from the netlist leaves its vector unset, so cm_error_open and cm_error_closed are never printed and signoff fails both rows.

To check this, the deck that `signoff sim signoff/crossed.toml int1_reset --corner ss_rcmax_hot` wrote was run with ngspice with `xdut.xoa_d1` spelt `xdut.xoa.d1` in the nodeset and the read-back. ngspice printed "Nodeset on non-existent node - xdut.xoa.d1, ignored" and errors on both read-backs, and neither figure was printed. The same deck with the right name printed both.

## Result

`signoff sim signoff/crossed.toml int1_reset --corner CORNER` on the working tree that became commit 1fa0eba:

| corner | cm_error_open (mV) | cm_error_closed (mV) | output common mode, largest (V) |
|---|---|---|---|
| ss_highv_cold | 13.70 | 13.70 | 0.597 |
| ff_lowv_hot | 8.19 | 8.18 | 0.608 |
| ss_rcmin_cold | 13.70 | 13.68 | 0.597 |
| ff_rcmax_hot | 8.19 | 8.18 | 0.608 |
| ss_rcmax_hot | 7.93 | 7.92 | 0.606 |

The figures at the four older crossings equal those of the clean-clone run in doc/crossed_corners.rst to within 0.1 mV, so the sweeps reach the same solution with the nodesets applied, and none finds a second one near VDD. Both rows hold at every crossing.
