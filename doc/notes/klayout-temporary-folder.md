# Concurrent KLayout runs and the PCell library's temporary files

## Failure

A clean-clone CI run of a2c4eda ended SIGNOFF FAIL with exit 2: the build of the Miller fault (`make netlist`) stopped in KLayout on FileNotFoundError for pnpMPA_code_pre.py in the kit's PCell library, while the build of the ELD resistor fault ran KLayout at the same moment.

## Cause

While it loads, the kit's PCell library writes each preprocessed module under a fixed name in Python's temporary folder and deletes it again. Two KLayout processes that share that folder can delete each other's file between the write and the read. signoff builds the faults of a configuration side by side, so two `make netlist` overlap in every CI run.

## Fix

The Makefile runs KLayout through its `klayout` macro, which makes a folder with `mktemp -d`, sets TMPDIR to it for that run alone and removes it afterwards. Every target that starts KLayout (gds, netlist through gds, layout-plot) and every fault build that calls them goes through it.

## Runs

Three copies of the tracked files of 2d3eb89 ran `make gds` at the same moment, six times over. With the macro, 18 of 18 runs passed. With TMPDIR set to /tmp for every run, the same test also passed 18 of 18 on this machine, so the race did not show here in 18 runs. The kit notes record 1 failure in 9 for three concurrent runs sharing the folder and 12 passes in 12 with a folder each.
