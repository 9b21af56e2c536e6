# Cascode length and the RF-by-IF cross-modulation, three attempts

## Failure

The linearity plan counted on a longer cascode to lower the RF-by-IF-swing
term of the IIP3 budget, as the square of the IF swing at the mid node
between the CS device and the cascode. On the extracted core at tt a
longer cascode leaves the transistor two-tone within 0.2 dB and the cross
product at the mixer input within 4 %, so the lever is not worth a
redrawing of lna_core.

## Cause

The IF swing at the mid node is not the drain swing leaking through the
cascode. It is the IF signal current of the CS device over the cascode's
1/gm, about 30 mV differential for 20 mV of returned IF at the gate, and
the drain swing adds little to it. The cross product at the mixer input
follows the returned IF at the LNA gate, not the IF swing at the drain:
with 2.56 dB less IF swing at the drain (xr_it 397 to 253 ohm) and
the same IF at the gate, the cross product is unchanged (0.00397 against
0.00389 of the RF tone).

Every figure below is from the model bench's LNA block (benches/model/lna.sp,
-45 dBm at 895 MHz, two returned IF tones of 20 mV at the gate, 400 ns at
20 ps) or its transistor two-tone (-45 dBm per tone, 1 us at 10 ps), run
as scratch copies of the decks of `signoff sim signoff/nevrflx.toml model
--corner tt` with the extracted lna_core and only the cascode devices' w,
l, ng and junction areas edited. The IF lines are differential peaks at
95 MHz, and the cross product is the larger RF-by-IF-by-IF line at the
mixer input against the RF tone.

| Cascode (each half) | Drain IF | Mid node IF | Cross product | Two-tone IIP3, 85 / 115 MHz side | Gain |
|---|---|---|---|---|---|
| 600u, L = 0.13 um (present) | 249 mV | 30.1 mV | 0.00389 | -25.38 / -24.24 dBm | 40.65 dB |
| 1200u, L = 0.26 um (attempt 1) | 281 mV | 27.6 mV | 0.00392 | not run | |
| 600u, L = 0.26 um (attempt 2) | 265 mV | 30.8 mV | 0.00375 | not run | |
| 600u, L = 0.39 um (attempt 3) | 266 mV | 31.5 mV | 0.00374 | -25.25 / -24.31 dBm | 41.14 dB |
| 300u, L = 0.26 um | 247 mV | 34.2 mV | 0.00360 | not run | |
| 1200u, L = 0.13 um | 265 mV | 27.0 mV | 0.00482 | not run | |
| 600u, drain junction removed | 249 mV | 30.1 mV | 0.00391 | not run | |

A longer cascode raises its output resistance, so the IF gain and the drain
swing grow by up to 1.1 dB, and the gain at the IF pins with them. A wider
cascode lowers the mid-node swing and makes the cross product worse, and
the drain junction of the cascode plays no part.

## Fix

The cascode stays at 600u and L = 0.13 um, and lna_core is not redrawn.
The IIP3 is raised with less RF gain ahead of the mixer, which lowers the
returned IF at the gate with it (note Stretch IIP3 by the RF gain).
