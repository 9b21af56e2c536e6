# Common-mode reflex loop with the centre tap open

## Failure

The first closed receiver gave a gain margin of 10.9 dB at tt in the loop
bench's common-mode case with the balun centre tap open, against the 10 dB
limit. The differential cases had 26 dB and the terminated common-mode
cases 22 dB. The peak of |T| sat between 190 and 320 MHz.

## Cause

With the tap open nothing terminates the antenna common mode, so the IF
branch of diplexer_in (800 nH, 3.16 pF) and the gate capacitance form an
undamped common-mode resonance near 180 MHz. The LNA halves have no tail,
and the quad passes common mode in both static states, so the whole loop
gain reaches the return at that frequency.

## Fix

The two degeneration coils now meet at a shared node that returns to vss
through a 15 nH coil (xl_cm in lna.spice). Differential current does not
flow in it, so match, noise and conversion gain are unchanged. The common
mode sees twice its reactance as extra degeneration. The open-tap margin
rose to 12.7 dB at tt and 12.6 dB at ff_cold (loop bench, schematic). The
coil's series resistance drops 9 mV at DC, so the vb_lna replica current was
raised by 18 % to keep 2.5 mA per half.
