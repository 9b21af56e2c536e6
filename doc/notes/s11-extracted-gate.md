# Input match on the extracted core

## Failure

The first signoff run with the three cells extracted missed s11 at every
corner: -6.1 to -5.8 dB against -8 dB, worst at 880 MHz. The gate coil was
20 nH, chosen on the schematic for the least noise figure.

## Cause

The extracted LNA device is simulated at pre_layout=0, where the kit's
model leaves out the overlap capacitance that the schematic estimates, and
the folded device has less gate capacitance than the schematic's. The
input resonance moved above 920 MHz.

## Fix

The gate coil was swept on the extracted core (scratch runs of the s11 and
nf decks at tt and ss_hot). 26 nH gives -12.0 dB at tt and -11.4 dB at
ss_hot, with a noise figure of 1.81 and 2.08 dB. A larger coil improves S11
further at about 0.02 dB of noise figure for each nH.

| Gate coil | S11 tt | NF tt | S11 ss_hot | NF ss_hot |
|---|---|---|---|---|
| 20 nH | -5.9 dB | 1.74 dB | -5.8 dB | 2.01 dB |
| 22 nH | -7.3 dB | 1.75 dB | -7.2 dB | 2.02 dB |
| 24 nH | -9.3 dB | 1.77 dB | -9.0 dB | 2.04 dB |
| 26 nH | -12.0 dB | 1.81 dB | -11.4 dB | 2.08 dB |
