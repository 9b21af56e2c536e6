# Gilbert gain in the receiver, three attempts

## Failure

The gilbert_gain row asks for at least 12 dB from the RF gates to the mixer
output at 100 MHz, with one static LO state and the cell loaded as it is in
the receiver. The loaded bench reads 5.82 dB at tt and 3.22 dB at ss_cold
(note Gilbert gain with its next stage), so the row misses at every corner.

## Cause

Held static, the cell is a transconductor into the impedance at the mixer
output. The operating point and an .ac run of a scratch copy of the bench
deck give the figures below. The effective gm is the RF device's own gm,
less the share of its current that is lost in its gds at the quad sources.
The load is the 400 ohm rppd in parallel with the first pole of if_return
(3.2 pF, 497 ohm at 100 MHz) and its second pole, which feeds the IF
branch of diplexer_in and the LNA gate.

| Figure | tt | ss_cold |
|---|---|---|
| RF device current | 0.82 mA | 0.54 mA |
| RF device gm | 12.0 mS | 9.8 mS |
| Effective gm, RF gates to mixer output | 10.9 mS | 9.1 mS |
| Load at the mixer output, 100 MHz | 179 ohm | 160 ohm |
| Gain | 5.82 dB | 3.22 dB |
| Product needed for 12 dB | 2.0 times | 2.75 times |

Neither factor can be reached by one lever. The load current sets the
quad's headroom, so the loads cannot grow and twice the current cannot flow
through them. Even with if_return removed altogether the load is only the
400 ohm rppd, and the bench then reads 12.81 dB at tt and 11.98 dB at
ss_cold (a diagnostic run with the return opened, not a design). More gm
needs more current in the RF pair without more in the loads.

## Attempts

Every attempt was a change on a scratch copy of the project, run with the
gilbert schematic. In each copy signoff/nevrflx.toml lacks the gilbert
layout key, so the receiver benches simulate lna_core and bias extracted
and gilbert as its schematic. The baseline was run the same way on an
unchanged copy. The table gives the command behind each figure, run from
the copy's root.

| Figure | Command |
|---|---|
| gilbert_gain at a corner | signoff sim signoff/gilbert.toml gilbert --corner CORNER --schematic |
| gilbert_gain at a crossing | the same on a configuration that includes signoff/gilbert.toml and adds the crossing from benches/crossings.toml |
| conv_gain, supply_power | signoff sim signoff/nevrflx.toml conv --corner CORNER |
| loop_gain_margin | signoff sim signoff/nevrflx.toml loop --corner ff_cold |
| iip3, model_agreement, nf_cascade | signoff sim signoff/nevrflx.toml model --corner ff_cold |
| headroom, no_oscillation, bias_startup, lna_nf, s11 | signoff sim signoff/nevrflx.toml BENCH --corner CORNER, with BENCH headroom, idle, startup, nf or s11 |

The table gives the changes.

| Attempt | Change |
|---|---|
| 1 | RF devices 240u, 48 fingers, twice the current from the unchanged vb_mix replica. Half of it enters at the quad sources from vdd through 0.95 kohm of rppd in each half, so the quad and loads keep 0.82 mA. gilbert gets a vdd pin. |
| 2 | if_return first pole 1.6 pF, series rppd 300 ohm, second pole 3.2 pF |
| 3a | attempt 1 with if_return 1.0 pF, 800 ohm and 3.2 pF |
| 3 | attempt 3a with the bleed at 1.9 kohm, a quarter of the RF current |

The bias cell is unchanged. The vb_mix replica is two RF fingers, so it
sets twice the current in 48 fingers, and vlo_cm still drops by the
former load current. That equals the quad current in attempt 1. In
attempt 3 the quad carries 1.5 times as much, and its headroom is given
below. The IF tank was not trimmed. Attempt 1 fails for another reason,
and attempts 2 and 3 lose conversion gain already, so a trim could only
raise the IF gain, which costs intercept dB for dB.

The table gives the figures of each attempt. IIP3 is from the model at
ff_cold on the same netlist where it was run, and otherwise scaled from the
conversion gain change at tt, dB for dB.

| Figure | Baseline | 1 | 2 | 3a | 3 |
|---|---|---|---|---|---|
| gilbert_gain, tt | 5.82 dB | 10.52 dB | 7.23 dB | 14.09 dB | 14.57 dB |
| gilbert_gain, ss_cold | 3.22 dB | 7.75 dB | 5.61 dB | 12.89 dB | 13.61 dB |
| gilbert_gain, ss_hot | 3.90 dB | 8.53 dB | 6.32 dB | 13.67 dB | 14.12 dB |
| gilbert_gain, ff_cold | 7.84 dB | 12.63 dB | 8.59 dB | 14.85 dB | 15.30 dB |
| gilbert_gain, least crossing | 4.62 dB, ff_wcs | not run | 7.03 dB, ff_wcs | not run | 13.95 dB, ss_bcs |
| conv_gain, tt | 36.82 dB | 39.07 dB | 35.13 dB | not run | 34.07 dB |
| conv_gain, ss_cold | 31.91 dB | 4.83 dB | 29.93 dB | -0.72 dB | 29.13 dB |
| supply_power, tt | 9.66 mW | 11.62 mW | 9.65 mW | not run | 10.63 mW |
| loop_gain_margin, ff_cold | 15.49 dB | 10.48 dB | 16.94 dB | 14.72 dB | 14.08 dB |
| iip3, ff_cold | -33.84 dBm, model | about -36 dBm, scaled | about -32 dBm, scaled | -38.01 dBm, model | -34.58 dBm, model |

Every loop margin is set by the common-mode case with the centre tap open.

Attempt 1 adds 4.5 to 4.8 dB at every corner and still misses the row, and
its conversion gain at ss_cold collapses. The LO pins charge to vlo_cm from
the bias cell's 11.5 kohm through the bench's 100 pF coupling capacitors, a
time constant of about 2 us. The fast start ties the pins to vlo_cm but does
not lower that source resistance, and at ss_cold vlo_cm is still at 0.45 V
after 1.55 us (0.75 V settled). While the quad gates are low the bleed
carries the whole RF current, the quad is off and the mixer output sits at
vdd (a scratch copy of the conv deck at ss_cold saving the mixer nodes). Its
100 ns windows then differ by 9.6 dB. The extra gm costs about 5 dB of loop
margin, since the static gain of the held quad rises by 4.7 dB at 900 MHz.

Attempt 2 alone cannot meet the row at ss_cold, because the open return
gives 11.98 dB there. With the values tried it adds 0.7 to 2.4 dB, and
the larger series rppd loses 1.7 to 2.0 dB of conversion gain in the
divider against the IF branch and the gate.

Attempt 3a meets the row at the four corners, and starves the quad in the
same way as attempt 1. The model bench's block runs and its transistor
two-tone (-39.8 dBm) then see a mixer that is still starting. With a
quarter of the current bled, attempt 3 keeps the quad on while the LO
pins charge and meets the row at every corner and crossing, with 13.61 dB
at ss_cold. Its other figures are given in the table below.

| Figure, attempt 3 | Value | Run |
|---|---|---|
| headroom, tt and ss_hot | 183 mV and 125 mV | headroom bench |
| headroom, ff_hot_low | 55.7 mV, quad (baseline 84.3 mV) | headroom bench, crossing |
| bias_startup, ss_cold | 7.49 mA | startup bench |
| model_agreement, ff_cold | 1.45 dB (baseline 0.45 dB) | model bench |
| nf_cascade, ff_cold | 3.74 dB | model bench |
| conv_gain, ss_hot | 30.07 dB (baseline 33.66 dB) | conv bench |
| conv_gain, ff_cold | 37.08 dB | conv bench |
| no_oscillation, ff_cold | -138.0 dBV | idle bench |
| lna_nf, ss_hot | 2.07 dB (baseline 2.06 dB) | nf bench |
| s11, ss_hot | -11.01 dB (baseline -11.03 dB) | s11 bench |

The conversion gain of attempt 3 falls by 2.7 dB at tt, 2.8 dB at ss_cold
and 3.6 dB at ss_hot, although the static gain from the RF gates to the return output
falls by only 0.2 and 0.7 dB. In the model's block runs at ff_cold the RF
pass loses 1.4 dB at the mixer input, where the gate capacitance of the RF
pair has doubled, the mixer gains 7.2 dB and the IF pass loses 6.7 dB in
the 800 ohm return. The model's own mixer term is then -32.5 dBm
against -31.2 dBm for the baseline, and the intercept is 0.7 dB lower.

The baseline's intercept at ff_cold is far below the -26.9 dBm of the
datasheet. The model bench on the unchanged project, with every drawn cell
extracted, gives -33.82 dBm at ff_cold and -33.83 dBm from its transistor
two-tone (signoff sim signoff/nevrflx.toml model --corner ff_cold). Its
budget puts the mixer's own term at -31.2 dBm, where the datasheet's model
run at ff_cold has -18.5 dBm. A likely cause, not yet shown, is the slow
LO common mode seen in attempt 1's conv run. The bias cell and the LO pins
there are those of the baseline, and the quad gates are still 0.3 V below
the settled vlo_cm when the figures are taken.

## Conclusion

Attempt 3 meets gilbert_gain on the schematic at every corner and
crossing. Its figure at the worst corner is 13.61 dB (ss_cold), and its
least among the crossings is 13.95 dB (ss_bcs). It holds conv_gain
(29.13 dB at ss_cold), supply_power (10.63 mW), lna_nf, s11, the loop gain
margin (14.08 dB), no_oscillation, bias_startup and model_agreement, the
last with only 0.05 dB to spare. Its model IIP3 at ff_cold is 0.7 dB below
the baseline on the same netlist, and both miss the specification's
-28 dBm there, because the baseline itself reads -33.8 dBm on this design.
Attempts 1 and 3a starve the quad while the LO pins charge, and attempt 2
cannot reach the row at ss_cold even with the return removed.

Attempt 3 cannot be taken into circuits/ alone. gilbert is a drawn leaf,
and the change gives it a vdd pin, two bleed rppd and RF devices of 48
fingers, with about 3.2 mA in its vss pin at tt, so the drawing and its
straps must follow before the extraction agrees with the schematic. Until
then gilbert_gain stays unmet, at 3.22 dB at ss_cold on the unchanged
schematic. The iip3 row has to be judged on the extraction of the redrawn
cell, after the baseline's own miss at ff_cold has been mended.

The attempts were run while the bias was still being repaired. On the
final bias the baseline reads -26.07 dBm at ff_cold (signoff sim
signoff/nevrflx.toml model --corner ff_cold, every drawn cell extracted),
so the -33.8 dBm above belongs to an intermediate vlo_cm and is not a miss
of the design. Attempt 3 was not repeated on the final bias. It stays out
of the design because it costs 2.7 dB of conversion gain, leaves only
0.05 dB of model agreement margin and needs a redrawn gilbert cell, and
the row stays in signoff/pending at the drawn cell's figure.
