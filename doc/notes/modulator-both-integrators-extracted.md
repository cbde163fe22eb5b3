# Whole-modulator runs with both integrators extracted

## Failure

Once int2 was simulated from its extracted layout (the merge of branch int2-layout, commit 6d685fc, into the working tree of commit 8fb237e), `signoff sim signoff/clasp_delta.toml mod_trim --corner tt` trimmed to code 15 and both modulator runs stopped on "timestep too small" at node xdut.xbias.nref, with the trapezoidal rule and again with Gear integration:

| vin_fs | trapezoidal | Gear |
|---|---|---|
| +0.5 | 7.695 us | 7.695 us |
| -0.5 | 2.617 us | 16.91 us |

`signoff sim signoff/clasp_delta.toml mod_dc --corner tt` on the working tree of commit 8920f7e (code 13) stopped the same way at 7.695 us with the trapezoidal rule, and its Gear run was aborted too. 7.695 us is 98.5 clock periods, a rising clock edge, in both benches. The same bench on the tree before the merge (int2 from its schematic, commit 5362ab4) trimmed to code 10 and completed both runs, the one at +0.5 FS with Gear after a trapezoidal stop. Every stop named a node of the bias block, as in the earlier stops of the kit notes. The AC for Rin C1 and the comparison of the states run outside the modulator transient and leave its deck unchanged.

## Cause and fix

The stops at 7.695 us and the others at clock edges came from single time steps across a whole clock edge, on which Newton diverged to NaN in the quantizer (clock-edge-steps.md). The bench's clock now has a guard source that keeps steps short at every edge.
