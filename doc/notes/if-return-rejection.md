# if_return rejection at 900 MHz

## Failure

The architecture asks if_return for at most 1 dB of loss at 100 MHz and at
least 20 dB of rejection at 900 MHz relative to 100 MHz. The first cut gives
18.7 dB at tt, 19.7 dB at ss_hot and ss_cold and 17.6 dB at ff_cold, with
0.78 to 0.96 dB of loss (mixer block runs with placeholder loads).

## Cause

Two real RC poles cannot meet both numbers: even two coincident ideal poles
set for 1.0 dB of loss at 100 MHz give only 19.7 dB at 900 MHz, and the
spread of rppd and cap_cmim across corners moves the poles by about 20 %.

## Fix

None in if_return yet. The loss limit was kept, since the IF pass needs it,
and the rejection it misses is made up by the IF branch of diplexer_in,
which is 4.5 kohm at 900 MHz. The specification's row on this path is the
loop gain margin, which the loop bench measures directly (12.6 dB or more on
the schematic at tt and ff_cold). A third pole or an LC stage is the
remedy if a later loop run needs it.
