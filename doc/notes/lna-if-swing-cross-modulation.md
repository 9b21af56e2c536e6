# Model IIP3 without the LNA's IF swing

## Failure

The first model had one cubic on the LNA's summed gate voltage, fitted from
the differential DC sweep (benches/model/sweep.sp), and a cubic on the mixer
input from the mixer's own two-tone block run. At tt, with the drawn cells
extracted, it gave an IIP3 of -18.6 dBm, while the transistor two-tone at
-45 dBm per tone gave -26.1 dBm. The model was 7.5 dB optimistic.

## Cause

The DC sweep gives k3 = 0.42 1/V^2 (differential, compressive) at tt, which
lies near the device's gm3 zero (-0.61 at 20 mV less gate bias, +0.71 at
20 mV more). For the 30 mV of returned IF at the gate it predicts RF by IF by
IF products 65 dB below the RF tone.

The transistor two-tone deck of the model bench was run again at tt with the
internal nodes saved (plain ngspice, outside the bench). The lines, below the
tone next to them, were:

| Node | IM3 line | Below the tone |
|---|---|---|
| LNA gate, IF band | 85 MHz | 42.6 dB |
| LNA gate, RF band | 885 MHz | 48.6 dB |
| mixer input | 885 MHz | 39.7 dB |
| mixer output | 85 MHz | 42.9 dB |
| LNA IF output | 85 MHz | 39.9 dB |
| IF pins | 85 MHz | 38.3 dB |

The RF-band product grows by 9 dB between the gate and the mixer input, so it
is made inside the LNA and not by its gate voltage. The IF pass swings the
shared drain by 312 mV per tone (differential), which moves the CS device's
Vds through the finite gain of the cascode and, with it, the RF gain. A
1 nF capacitor from the common source node to vss, as a test only, lowered
every line by about 6 dB (mixer input 45.3 dB below the tone), so second
order products in the shared common-mode source coil add to the same
products.

## Fix

The model keeps the one cubic on the summed gate voltage, so that the RF by
IF products of the gate are there, and adds two terms of the LNA's IF output
swing b: the RF gain falls as (1 - kx b^2), and the IF output has its own
cubic ko. Both come from a block run of the shared LNA with an RF tone and
two returned IF tones and the quad balanced (benches/model/lna.sp). The
budget counts both terms. With them the model gave -24.6 dBm at tt against
-26.1 dBm from the transistors.

The return to the gate also rises from 1.0 at 100 MHz to 1.9 at 120 MHz
(two resonances, near 80 and 125 MHz), so the IM3 line at 115 MHz gains on
the tones. Each path of the model is therefore fitted to the transistors'
complex response over its band (second-order sections, order 4 for the
return to the gate). With that the model gives -25.9 dBm at tt for the same
-45 dBm tones (``make model``, extracted), 0.24 dB from the transistors.

The same run showed that the RF-by-IF-swing term alone sets the budget's
IIP3 (-24.3 dBm at tt), ahead of the mixer (-19.4 dBm) and the gate cubic.
Less IF swing at the shared drain is therefore the lever for linearity.
