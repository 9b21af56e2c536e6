# The rf_tank_load_open fault after the RF divider

## Failure

The planted fault rf_tank_load_open (the 900 MHz tank's load resistors ten
times too long) must fail iip3_typical at tt. On the design with the RF
divider 4.4 dB lower it no longer does. The model bench with the patch
applied reads an IIP3 of -27.59 dBm at tt, 0.41 dB above the row's limit
of -28 dBm (`signoff sim` of a scratch copy of signoff/nevrflx.toml whose
schematics hold the patched diplexer_out, drawn cells extracted, 18.5 CPU
minutes). The patch itself still applies.

## Cause

The fault raises the RF gain at the tank by about 7 dB, and every term of
the budget but the gate cubic with it. Before the divider that took the
model from -24.47 dBm at tt (the model bench on the previous design) below
-28 dBm, and CI caught the fault. The divider takes 4.4 dB off the RF at
the mixer and so puts the faulted receiver's intercept above the limit
again. The image notch takes another 1.8 dB off and moves it further up.

## Fix

The design is not made weaker for the fault. With the built RF branch the
model meets the stretch intercept at tt (-18.5 dBm), so the project holds
it there with a row of its own, iip3_linearity_typical (at least -22 dBm),
and the fault is aimed at that row. The fault's roughly 7 dB of extra RF
at the tank takes the intercept well below -22 dBm. The patch is
unchanged and still applies.
