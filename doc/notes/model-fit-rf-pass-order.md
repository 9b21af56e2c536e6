# Model fit of the RF pass with the image notch

## Failure

With the image notch and the retuned RF branch, the model bench at tt
stops with "order-2 fit around 9e+08 Hz is 10.2 % off", so it prints
neither gain_error_db nor iip3_dbm. The gate-to-mixer-input response of
the balanced block run rises from 6.4 dB at 860 MHz to 12.9 dB at 940 MHz.

## Cause

The notch adds a zero pair near 700 MHz and the branch a resonance above
1 GHz, so the path is fourth order across the fitted band. model/fit.py
fits it with one second-order section and refuses a fit more than 5 % off.
The same check on .ac of the receiver gives 4.9 % at ff_cold and 8.1 % at
ss_cold, and none of 18 settings of xc_o, xc_sh and the tank capacitor
around the chosen one was below 5 % at tt, ff_cold and ss_cold together.

## Fix

None in this branch, since the model is being refitted elsewhere. An
order-4 fit of the same run's gate-to-mixer-input record is 0.009 % off.
