# FM-band trap at the bcs corners

## Failure

With the trap of the plan at each antenna pin (50 nH with Q = 10 at
100 MHz, 50.7 pF, resonant at 100 MHz), the selectivity bench gave an IF
rejection of 40.93 dB at ff_cold against the 40 dB row, and 43.70 dB at
ss_cold and 44.75 dB at ss_hot (extracted core, -50 dBm tones).

## Cause

Both 100 MHz traps at the input move with cmim, up by 5 % at bcs, and the
image notch's RF branch loses 4.8 dB of conversion gain at bcs, so the
ratio of the wanted line to the antenna line is least there.

## Fix

The trap became 40 nH with 9 x 7.24 pF (65.2 pF), 2.5 ohm at resonance and
tuned to 98.5 MHz. .ac of the receiver with the quad balanced puts the 100
MHz antenna path 3.2 dB lower at ff_cold and 0.7 dB lower at ss_cold and
ss_hot than the first trap. At 900 MHz the branch is j223 ohm in shunt,
and S11 and the loop margin both improved (the common-mode loop near 316
MHz is damped by the traps to vss). The selectivity bench then gives 43.49
dB at ff_cold, 44.18 dB at ss_cold and 45.15 dB at ss_hot, and 42.27 dB at
ss_bcs, the least of the crossings.
