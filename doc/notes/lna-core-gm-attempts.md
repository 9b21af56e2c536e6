# LNA half transconductance, three attempts

## Failure

The lna_core_gm row asks for at least 42 mS from each LNA half, taken in
the receiver at the bias cell's current (note LNA half transconductance in
the receiver). On the present design the half reads 40.56 mS at ss_cold
and 40.37 mS at the crossing ff_wcs, and 43.7 to 51.6 mS elsewhere.

## Cause

The bias cell is a constant-gm reference, so the LNA current follows the
rppd of the core as well as the process. Both misses have the rppd at wcs,
where the current is least (1.78 mA at ss_cold, 1.96 mA at ff_wcs), and
the corners with the rppd at bcs have 5 to 7 mS to spare. The bench's
figure is the transconductance of the half, in which the CS device's gds
works against the cascode's gm. That loss is about 7 % at ss_cold (40.56 mS
against the device's own 43.57 mS).

## Attempts

Attempt 1 is the present design. Attempts 2 and 3 were changes on scratch
copies of the project, each with the changed cell simulated as its
schematic. In the copies signoff/nevrflx.toml lacks the changed cell's
layout and extracted keys, so the receiver benches simulate that cell as
its schematic and the other drawn cells extracted. Every receiver figure
was also run on an unchanged copy with the same cell as its schematic
(baseline A for attempt 2, baseline B for attempt 3), so that each change
is read against its own netlist. The commands, run from the copy's root,
are these.

| Figure | Command |
|---|---|
| lna_core_gm at a corner | signoff sim signoff/lna_core.toml lna_core --corner CORNER --schematic |
| lna_core_gm at a crossing | the same on a configuration that includes signoff/lna_core.toml and adds the crossing from benches/crossings.toml |
| conv_gain, supply_power | signoff sim signoff/nevrflx.toml conv --corner CORNER |
| iip3, model_agreement, nf_cascade | signoff sim signoff/nevrflx.toml model --corner ff_cold |
| loop_gain_margin | signoff sim signoff/nevrflx.toml loop --corner ff_cold |
| lna_nf, s11 | signoff sim signoff/nevrflx.toml BENCH --corner ss_hot, with BENCH nf or s11 |
| headroom | signoff sim signoff/nevrflx.toml headroom --corner CORNER |
| no_oscillation | signoff sim signoff/nevrflx.toml idle --corner ff_cold |

The lna_core bench includes the bias schematic in every case, and its
--schematic runs of the present design agree with the extracted figures of
the earlier note at ss_cold and ff_wcs. The table gives the changes.

| Attempt | Change |
|---|---|
| 1 | LNA replica raised from 2.1 x 1.18 to 2.8 mirror units per LNA finger (xmp_lna 25 units over xmr_lna 8 fingers in place of 10) |
| 2 | attempt 1 with the cascode devices 1200u in 240 fingers, the CS width |
| 3 | attempt 1 with xmp_lna 27 units (134 uA), 8 % more LNA current |

The transconductance of each attempt, with the half's current, is given
below.

| Corner | 1 | 2 | 3 |
|---|---|---|---|
| tt | 44.66 mS, 2.45 mA | 46.82 mS, 2.54 mA | 46.65 mS, 2.59 mA |
| ss_hot | 43.68 mS, 2.55 mA | 45.87 mS, 2.65 mA | 45.63 mS, 2.70 mA |
| ss_cold | 40.56 mS, 1.78 mA | 42.16 mS, 1.84 mA | 42.41 mS, 1.89 mA |
| ff_cold | 47.69 mS, 2.44 mA | 49.82 mS, 2.53 mA | 49.80 mS, 2.59 mA |
| ff_hot_low | 49.99 mS, 3.30 mA | 52.88 mS, 3.44 mA | 52.11 mS, 3.48 mA |
| ff_hot_high | 51.57 mS, 3.42 mA | 54.50 mS, 3.57 mA | 53.74 mS, 3.62 mA |
| ss_bcs | 47.82 mS, 2.23 mA | 49.69 mS, 2.30 mA | 49.93 mS, 2.37 mA |
| ff_wcs | 40.37 mS, 1.96 mA | 42.17 mS, 2.03 mA | 42.22 mS, 2.08 mA |

The wider cascode of attempt 2 lowers the cascode loss and also raises
the current by 3 %. Its lower Vgs lifts the CS drain from 0.400 V to
0.426 V at ss_cold (headroom bench), closer to the Vds of xmr_lna, so the
replica's current is copied with less error. Attempt 3 meets the row by
current alone.

The receiver figures of each attempt and its baseline are given below.

| Figure | Baseline A | 2 | Baseline B | 3 |
|---|---|---|---|---|
| conv_gain, tt | 38.43 dB | 39.23 dB | 40.53 dB | 41.07 dB |
| conv_gain, ff_cold | 39.65 dB | 40.96 dB | 41.89 dB | 42.43 dB |
| supply_power, tt | 11.99 mW | 12.22 mW | 11.99 mW | 12.35 mW |
| iip3, ff_cold | -23.46 dBm | -25.04 dBm | -26.08 dBm | -26.16 dBm |
| model gain, ff_cold | 39.34 dB | 40.66 dB | 41.53 dB | 42.06 dB |
| model_agreement, ff_cold | 0.30 dB | 0.31 dB | 0.36 dB | 0.36 dB |
| nf_cascade, ff_cold | 4.14 dB | 3.94 dB | 3.40 dB | 3.37 dB |
| lna_nf, ss_hot | 2.16 dB | 2.09 dB | 2.06 dB | 2.04 dB |
| s11, ss_hot | -14.95 dB | -18.00 dB | -11.04 dB | -11.16 dB |
| loop_gain_margin, ff_cold | 17.22 dB | 17.13 dB | 15.61 dB | 15.52 dB |
| headroom, ss_cold | 74.3 mV | 74.3 mV | 74.3 mV | 74.3 mV |
| headroom, tt, ss_hot, ff_cold | not run | 224, 121, 225 mV | not run | 190, 121, 192 mV |
| no_oscillation, ff_cold | not run | not run | -82.7 dBV | -82.5 dBV |

The least headroom of both attempts, 74.3 mV at ss_cold, is set by the
vcas mirror output in the bias cell, which neither attempt changes. At tt
and ff_cold the LNA CS device sets it, at ss_hot the Gilbert RF pair.

The two baselines differ from each other and from the project's own
netlist, where every drawn cell is extracted and the model bench gives
-27.37 dBm at ff_cold. With the lna_core schematic, which lacks the
wiring capacitance of the drawn core, the intercept is 3.9 dB higher
(baseline A), and with the bias schematic 1.3 dB higher (baseline B). A
change is
therefore read against its own baseline and added to -27.37 dBm, which is
an estimate and not a run.

Attempt 2 costs 1.58 dB of intercept at ff_cold against baseline A, which
puts the project's netlist at about -28.95 dBm, below the specification's
-28 dBm. The model's budget gives 0.78 dB more RF pass gain and an LNA
intercept 2.3 dB lower (-25.58 dBm against -23.27 dBm), and s11 at ss_hot
moves by 3 dB. A likely cause, not shown, is the doubled capacitance of
the cascode, which loads the LNA output and the CS drain. Lowering the
LNA current to regain the intercept would take back the gm that the
attempt adds.

Attempt 3 costs 0.09 dB of intercept at ff_cold against baseline B. The
RF pass gains 0.21 dB, and the model budget's LNA intercept moves by
0.03 dB (-26.17 dBm against -26.20 dBm). The project's netlist would
then read about -27.46 dBm. Every other binding row holds with the margins
in the table.

## Conclusion

Attempt 3 meets lna_core_gm at every corner and crossing, with 42.22 mS at
ff_wcs as its least figure and 42.41 mS at ss_cold (lna_core schematic, bias
schematic). On a netlist with the bias schematic it holds conv_gain, the
supply power (12.35 mW at tt), lna_nf, s11, the loop gain margin, the
headroom and no_oscillation. Its intercept at ff_cold is 0.09 dB below its
baseline, which leaves an estimated -27.46 dBm on the project's netlist. Attempt 2 also
meets the row, but costs about 1.6 dB of intercept and breaks iip3.

Attempt 3 was taken into the design. bias now draws xmp_lna with 27
units in its mirror row, and ``signoff run signoff/bias.toml`` passes DRC,
LVS and bias_settling on it. With lna_core extracted and the bias
schematic in the bench, the row reads 42.41 mS at ss_cold, 42.22 mS at
ff_wcs and 46.65 mS at tt (signoff sim signoff/lna_core.toml lna_core
--corner CORNER, and the ff_wcs configuration above). The margin is thin,
about 0.5 % at both wcs corners.
