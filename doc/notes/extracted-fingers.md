# Finger-by-finger extraction of the LNA

## Failure

With lna_core drawn, the receiver conv bench at tt took about 12 minutes in
place of 2, and the input match moved above the band.

## Cause

Magic extracts each finger as its own device: 720 single-finger devices for
lna_core, 128 for gilbert. Every instance is a full PSP model, and each
carries the model's outer fringe term, which the kit divides by ng. A
stand-alone gate capacitance deck gave 1.31 pF for one common-source half as
240 single fingers against 0.83 pF as one 240-finger device, both at
pre_layout=0.

## Fix

layout/fold.py folds parallel fingers (same model, length, finger width,
gate, bulk and source/drain pair) into one device with the summed w, ng and
junction areas, and keeps every wiring capacitor of Magic's netlist. The
receiver simulates the folded netlist through the extracted key of each
drawn cell, which signoff checks against the schematic. conv at tt takes
under 2 minutes again.
