# Crowbar current of the en input

## Failure

An en held at 0.3 vdd must keep the power-down rows (at most 1 uA at tt, at
most 10 uA everywhere). The first input inverter with long channels
(NMOS 1 um by 1 um, PMOS 4 um by 1 um) and a keeper of 1 um by 2 um drew
more than the original one: 2.77 uA at tt and 10.0 uA at ff_hot_high with
en at 0.3 vdd (receiver schematic, a scratch copy of the startup bench with
en held at 0.3, 0.7 and 1.0 vdd, run by `signoff sim ... --schematic`).

The next drawing, with a 0.5 um NMOS finger, failed DRC M1.b at the
finger's drain (`signoff run signoff/bias.toml`).

## Cause

In the kit's lv NMOS a long channel has a lower threshold than a short one,
so a 1 um long device conducts more at 0.36 V than a narrow 0.13 um one,
although its W/L is smaller. The current at 0.3 vdd is set by the NMOS of
the first inverter, in subthreshold, and the PMOS hardly matters.

A finger of 0.5 um has room for one cut only, so its via stack grew along
the strip to two cuts and reached 0.07 um from the gate bar above.

## Fix

The first inverter is short and narrow (NMOS 0.5 um, PMOS 1 um, both at
0.13 um), with the threshold of the original inverter. The stack on the
short finger grows downwards, away from the gate bar. The keeper is 0.3 um
by 4 um. The table gives the supply current of the receiver with en held at
0.3 vdd and the change of the supply current with en at 0.7 vdd against en
at vdd (extracted bias, same scratch deck).

| Corner | Supply current, en at 0.3 vdd | Change at 0.7 vdd |
|---|---|---|
| tt | 245 nA | +0.005 % |
| ss_hot | 196 nA | +0.002 % |
| ss_cold | 3.2 nA | +0.0001 % |
| ff_cold | 630 nA | +0.016 % |
| ff_hot_low | 4.50 uA | +0.022 % |
| ff_hot_high | 5.86 uA | +0.036 % |
| ss_bcs | 3.2 nA | +0.0001 % |
| ff_wcs | 630 nA | +0.020 % |
