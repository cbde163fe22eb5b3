# KLayout batch scripts that stop with SystemExit

## Failure

The first run of `klayout -zz -r layout/int1.py` printed nothing, wrote no GDS and exited with status 0, so a make target would have gone on with an old or missing layout.

## Cause

The script refused a port with no track by raising SystemExit with a message. KLayout 0.30.8 in batch mode takes SystemExit as a normal end, drops its message and returns 0. Any other exception prints its message and returns 1.

## Fix

layout/int1.py raises its own LayoutError for every refusal, which KLayout reports with status 1.
