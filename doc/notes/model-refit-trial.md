# Model refit as wide-band sections, a trial not adopted

## Failure

A refit of the model was tried on a branch of its own so that the model
tracks the transistors where the linearity levers act (the design review,
RV9 to RV12 and RV18). Every path (antenna to gate, gate to mixer input,
return to gate, gate to LNA IF output, mixer output to return output) was
fitted by vector fitting from 60 MHz to 2.5 GHz, with the lowest number of
sections that kept 2 % in both passes and 10 % elsewhere. The cubic terms
were bounded (tanh, and the RF gain as 1/(1 + kx b^2)), and the mixer
block run, the LNA block run and the transistor two-tone each took two
levels in one record with the tone step between the windows. It was not
merged, for these reasons (model bench, drawn cells extracted, design
before the image notch):

| Finding | Figure |
|---|---|
| With the mixer's load response in the return path, the model's conversion gain at tt | 43.96 dB against 40.92 dB from the transistors |
| With the return alone, the gain error at tt | 0.67 dB, but 2.2 dB on the synthetic receiver of its own test |
| Mixer block run at ff_cold, 13.6 and 27.1 mV per tone | IM3 slope 2.56 against 3, so the bench stopped |
| Mixer block run at tt, 50 and 100 uA | IM3 lines grow with slopes 3.8 (85 MHz) and 2.4 (115 MHz) |
| Model bench at tt, CPU seconds on the shared machine | 1352 against 930 for the bench before the refit |

## Cause

The model's gain depended on the shape of its return path away from
100 MHz by about 2.5 dB, and the cause was not found. The mixer's two IM3
lines do not come from one cubic between the levels that bracket the
receiver's, so no single k3_mix fits both. The two-level records doubled
the transistor time of the bench.

Two findings of the trial stand for the present model. The mixer block
run at 30 uA per tone puts its IM3 lines 82 to 86 dB below the tones at
tt, within 10 dB of the numerical floor of 10 ps steps, so the mixer's
intercept rests partly on that floor. The kx term multiplies the whole IF
output swing, which holds the RF tone too, so the model can count the RF
swing's share twice (about 0.4 dB toward a lower IIP3 at tt).

## Fix

The present model keeps its structure. Its RF pass takes a second section
for the image notch, its two-tones run at 2 ps with a slope tolerance of
0.1 at -45 and -55 dBm per tone, and it prints each IM3 side against the
transistors. At the LO edges the 2 ps step is cut far below 2 ps, and
wrdata prints such neighbours as one time, so the tones deck puts its
record on the step's own grid with linearize. The IF tilt (RV9), the
out-of-band paths (RV10), the bounded cubics (RV11) and the two-level block
runs stay open in signoff/pending.
