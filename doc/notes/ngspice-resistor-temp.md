# Source resistor temperature in .noise

## Failure

The first nf bench gave the two 50 ohm source resistors `temp=16.85`, meant
as 290 K. A one-resistor .noise deck showed that this instance parameter is
read 27 C too high here: the resistor's noise came out at 317 K, whatever the
circuit temperature (checked at -20 C and 27 C). The LNA noise figure then
read 1.99 dB at tt against 1.73 dB computed at 290 K.

## Cause

ngspice 45 on this machine treats a resistor's instance temperature as an
offset from the nominal 27 C, so the source noise was 9 % high and every
noise figure low by the same share of the source.

## Fix

The balun's source and centre-tap resistors are noiseless (`noisy=0`), and
the nf bench adds the source's noise itself at 290 K:
NF = 10 log10(1 + inoise^2 / (4 k 290 K 100 ohm)), where inoise holds every
other noise source referred to the differential EMF.
