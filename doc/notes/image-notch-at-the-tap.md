# Image notch at the tank tap

## Failure

A series LC from the 900 MHz tank tap to vdd (35 nH with Q = 10 at
700 MHz, 1.48 pF), with the tank capacitor retuned for the most 900 MHz
gain, rejects the 700 MHz image by 16.3 dB at tt but only 13.3 dB at
ss_cold (cmim wcs) and 11.2 dB at ff_cold (cmim bcs), 1.8 to 2.1 dB of RF
gain below the notch-free tank. A grid over the coil (25 to 35 nH), the
notch capacitor (0.95 to 1.1 of resonance at 700 MHz) and the tank
capacitor (4.5 to 7 pF) found no point above 14.1 dB at every cmim corner.
The figures are the gain from the antenna to the mixer input at 700 and
900 MHz, .ac of the receiver with the quad balanced (scratch runs,
extracted core).

## Cause

The tap is a low-impedance node, the tank itself, about 70 ohm at
700 MHz. A notch of 15 ohm there (35 nH at Q = 10) divides only about
13 dB, and the cmim spread of 10 % moves the notch by 5 %, where the
coil's own loss leaves 3 dB less. A smaller coil deepens the notch, but
its loss at 900 MHz costs RF gain dB for dB.

## Fix

The notch moved to the mixer side of the RF branch's DC block (xc_im and
xl_im in diplexer_out, 35 nH and 1.48 pF from rf to vss), where the tap
drives it through xc_o. Above 700 MHz the notch is an inductive shunt,
which resonates with xc_o above the band. xc_o (0.6 pF) and xc_sh (0.8 pF)
set the 900 MHz gain, 1.4 dB below the notch-free branch at tt, and the
tank capacitor stays as it was. The same .ac gives 27.9 dB at tt, 23.7 dB
at ff_cold and 25.0 dB at ss_cold, and more than 21 dB from 680 to 720 MHz
at all three. The branch peak sits above the band, so the RF gain rises by
about 3 dB from 880 to 920 MHz, and it moves with cmim (4.8 dB lower at
bcs, 1.2 dB higher at wcs), which narrows the conversion gain's spread
over the corners. The selectivity bench, with the image tone at 693.3 MHz,
gives 23.97 dB at ff_cold and 24.01 dB at ss_bcs, the least of the corners
and crossings.
