# Drawings that run at once

## Failure

In a CI run the planted fault startup_pull_up_ungated was reported as not
caught, because its build failed. KLayout stopped with FileNotFoundError
for /tmp/via_stack_code_pre.py while it drew bias.

## Cause

The kit's PCell library writes a preprocessed copy of each PCell module to
the temporary folder under a fixed name, imports it and deletes it. The two
faults on bias rebuild the drawing in their own copies of the project at
the same time, so one KLayout deleted the file that the other was about to
import.

## Fix

The Makefile gives every drawing a temporary folder of its own
(TMPDIR=build/tmp/CELL), inside the copy that builds it.
