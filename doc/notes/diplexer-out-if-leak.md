# IF leak into the mixer's RF branch

## Failure

In the first diplexer_out, the 100 MHz tank sat at vdd and the mixer's RF
branch was taken at the drain behind a 100 MHz trap. The trap is a narrow
notch, so between 126 and 140 MHz the path from the IF return to the mixer
input was only 13.9 dB down. With the mixer's static gain that is a reflex
loop of about -9 dB, short of the 10 dB gain margin.

## Cause

A series trap rejects only near its own resonance. The drain carries the
whole IF swing across the band, and the RF branch saw all of it away from
100 MHz.

## Fix

The tanks swapped places: the 900 MHz tank sits at vdd and the 100 MHz tank
at the drain. The RF branch is taken from the node between them, which
carries almost no IF because the 7.5 nH coil is a few ohms at 100 MHz. It
gets about 30 dB of IF rejection over the whole band before its own damped
trap (102 ohm, 150 nH, 16.9 pF). The IF branch to the buffer is a damped
LC low-pass from the drain (199 ohm, 330 nH, 1.45 pF).
