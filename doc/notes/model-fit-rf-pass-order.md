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

The model's RF pass has two sections, and the fit takes the lowest of
order 2 and 4 that holds 5 %. An order-4 fit of the same run's
gate-to-mixer-input record is 0.009 % off.

With the RF branch of the stretch IIP3 the fit then passed, but the model
bench read -29.2 dBm at ss_hot, below the specification's -28 dBm, where
the transistor two-tone gave -19.7 dBm and the model's own budget
-20.8 dBm (model bench at the four corners, extracted). The fitted RF
pass was as large at 100 MHz as at 900 MHz, so the IF returned to the LNA
gate reached the model's mixer cubic at the full RF gain, where the
branch's DC block and 100 MHz trap hold it 40 to 49 dB down. The RF pass
now has a second-order high-pass ahead of its sections, its corner set so
that the model meets the transistors' response from 60 to 140 MHz within
10 dB (about 500 to 534 MHz), and the model gives -22.5 dBm at ss_hot and
-18.5 dBm at tt (CI's run of 307da55).
