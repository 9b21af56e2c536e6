# Selectivity bench line spacing

## Failure

The first frequency plan put the wanted pair one bin (3.33 MHz) from the
100 MHz antenna line, in a 300 ns window without a taper. At tt the
antenna line read 57.8 dB of IF rejection in the last window and 16 dB
apart from the window 100 ns earlier, and the neighbouring empty bins were
as large as the line.

## Cause

The wanted lines are 60 dB above the antenna line and still creep by about
0.03 dB per 100 ns as the LNA gate island settles. A rectangular window
spreads that creep into the neighbouring bins at about 1/(2 pi k) of its
size, which is as large as the antenna line itself.

## Fix

The IF lines are now two bins apart (93.33, 100, 106.67 and 113.33 MHz)
and post.py takes the IF spectrum through a periodic Hann taper, which
keeps a line on a bin at its amplitude and puts nothing of it beyond the
next bin. In the final design the two windows agree within 0.45 dB at tt,
where the IF rejection is 63 dB, and within 0.23 dB at ss_cold, where it
is 44 dB.
