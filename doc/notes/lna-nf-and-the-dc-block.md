# LNA noise figure and the RF DC block

## Failure

An RF branch with xc_o 0.37 pF, xc_sh 0.3 pF and the 35 nH image notch
met the two-tone IIP3 at every corner but gave an LNA noise figure of
2.52 dB at ss_hot and 2.63 dB at ff_cold (nf bench), against 2.5 dB.
The branch before it (xc_o 0.6 pF, xc_sh 0.8 pF) gave 2.04 dB at tt and
1.97 dB at ff_cold in a .noise of the receiver with the same FM-band trap.

## Cause

The nf bench takes the noise at the mixer input. A noise current that
does not depend on the branch is added there, and the signal current that
xc_o brings from the tank falls with xc_o, so the excess noise factor goes
roughly as the inverse square of xc_o. At equal RF gain the .noise of the
receiver (quad balanced, scratch runs) gave 2.43 dB at tt for xc_o
0.37 pF, 2.62 dB for 0.27 pF and 2.87 dB for 0.2 pF, where a larger notch
coil had let xc_o shrink. The loss of the notch coil is not the cause,
because a larger coil made it worse.

## Fix

The gain is taken down by the shunt instead. A 25 nH notch (2.07 pF, still
at 700 MHz) is a stronger inductive shunt at 900 MHz (j56 ohm), so xc_o can
stay at 0.56 pF for the same RF gain. The nf bench gives 2.20 dB at tt,
2.36 dB at ss_hot, 1.89 dB at ss_cold and 2.23 dB at ff_cold. The branch
also spreads less over cmim, 4.9 dB from ss_cold to ff_cold against 5.6 dB.
