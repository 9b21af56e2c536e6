# IF rejection after the RF divider

## Failure

With the RF branch cut for the stretch IIP3 (xc_o 0.35 pF, xc_sh 0.45 pF,
the image notch of 35 nH and 1.48 pF) and the FM-band trap of 40 nH and
65.2 pF, the selectivity bench gave an IF rejection of 38.33 dB at
ff_cold against the 40 dB row, and 41.23 dB at ss_cold. The conversion
gain had fallen from 37.29 dB to 30.18 dB at ff_cold and from 38.33 dB to
31.14 dB at ss_cold.

## Cause

The IF rejection is the conversion gain against the gain of a 100 MHz
antenna tone to the IF pins. Most of that antenna line does not pass the
RF branch, so a divider after the 900 MHz tank takes the wanted gain down
and leaves most of the antenna line in place. The antenna line fell by
1.9 dB at ff_cold and 4.2 dB at ss_cold for 7.1 dB of conversion gain.

## Fix

The FM-band trap at each antenna pin became 25 nH with 14 x 7.46 pF
(104.4 pF), still resonant at 98.5 MHz, 1.6 ohm at 100 MHz in place of
2.5 ohm. An .ac of the receiver with the quad balanced puts the 100 MHz
antenna path to the IF pins 3.9 dB lower at every corner, and the 900 MHz
gain to the mixer input within 0.02 dB of the old trap. At 900 MHz the
trap is j140 ohm in shunt at each pin, and S11 stayed below -15 dB at the
four corners. With the RF branch of the stretch IIP3 (note RF branch for
the notch and the stretch IIP3) the selectivity bench gives the figures of
that note.
