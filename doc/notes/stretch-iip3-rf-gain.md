# Stretch IIP3 by the RF gain

## Design

This note records how the lever was chosen, before the image notch was
built. A capacitive divider in the RF branch of diplexer_out (xc_o in
series from the tank tap, xc_sh to vss at the mixer gate) gave the mixer
4.4 dB less of the tank voltage (xc_o 0.41 pF in place of 1.0 pF, xc_sh
0.56 pF in place of 0.4 pF). The load that the tank sees stayed almost as
it was, so the tank kept its tuning and its Q. In an .ac of the receiver at
tt the tap voltage at 900 MHz moved by 1 %. With the notch's loss of about
1.8 dB emulated, the RF gain ahead of the mixer was about 6.3 dB below the
previous design. Every term of the IIP3 budget but the gate cubic falls
with it, the RF-by-IF cross-modulation as the square, because the IF
returned to the LNA gate falls with the RF at the mixer. The cascode and
the IF tank are unchanged. The branch that was built takes the same loss
together with the notch (note RF branch for the notch and the stretch
IIP3).

## Where the intercept comes from

The transistor two-tone at -45 dBm per tone shows which lever moves the
intercept. The figures below are at tt, each from a scratch copy of the
model bench's transistor two-tone deck (benches/model/tones.sp, 1 us at
10 ps) with the extracted lna_core, gilbert and bias and only the named
devices of diplexer_out edited. The gain is that of the two tones at the
IF pins.

| Change at tt | Gain | IIP3, 85 MHz side | IIP3, 115 MHz side |
|---|---|---|---|
| Previous design | 40.65 dB | -25.38 dBm | -24.24 dBm |
| IF tank xr_it 397 to 253 ohm (IF gain only) | 38.11 dB | -25.16 dBm | -23.93 dBm |
| Tank load xr_rt 186 to 117 ohm (RF gain only) | 38.00 dB | -23.06 dBm | -21.51 dBm |
| Both of the above | 35.45 dB | -22.97 dBm | -21.35 dBm |
| Cascode L 0.13 to 0.39 um, 600u | 41.14 dB | -25.25 dBm | -24.31 dBm |

Less IF gain buys 0.2 to 0.3 dB of intercept for 2.5 dB of gain, because
the cross-modulation follows the IF at the LNA gate and not the IF swing at
the drain (note Cascode length and the RF-by-IF cross-modulation). The RF
gain is the one lever that pays.

## Attempts

Attempt 1 lowered the 900 MHz tank's load resistor xr_rt, to 85 ohm in
the netlist and to 65 ohm with the notch emulated as a further load. It
reached the intercepts below, but the tank's loaded Q fell from about 2.7
to 1.5 (1.3 with the notch). At 85 ohm that cost 2.7 dB of the tank's own
image rejection (700 MHz against 900 MHz at the mixer input, from an .ac
of the receiver at tt), and through the Miller capacitance of the CS
device it moved S11 at ss_hot from -11.35 dB to -10.24 dB, and to -9.96 dB
with the notch emulated, beyond the -10 dB target.

| xr_rt as simulated | Corner | Gain | IIP3, 85 MHz side | IIP3, 115 MHz side |
|---|---|---|---|---|
| 107.5 ohm (no notch) | tt | 37.45 dB | -22.61 dBm | -21.00 dBm |
| 81.5 ohm | tt | 35.62 dB | -21.18 dBm | -19.39 dBm |
| 75.6 ohm | tt | 35.10 dB | -20.79 dBm | -18.97 dBm |
| 75.6 ohm | ss_hot | 33.59 dB | -20.07 dBm | -18.35 dBm |
| 75.6 ohm | ss_cold | 31.70 dB | -21.27 dBm | -19.21 dBm |
| 75.6 ohm | ff_cold | 36.41 dB | -21.65 dBm | -20.92 dBm |
| 65.5 ohm | ss_cold | 30.68 dB | -20.65 dBm | -18.61 dBm |
| 65.5 ohm | ff_cold | 35.43 dB | -20.85 dBm | -20.11 dBm |

Attempt 2 takes the RF down after the tank, in the divider to the mixer,
so the drain load, the tank's Q and the input match stay as they were.
With xc_o at 0.38 pF and xc_sh at 0.58 pF (4.9 dB) and the notch emulated,
it gave -19.52 dBm at tt (34.03 dB), -20.19 dBm at ss_cold (30.56 dB) and
-20.27 dBm at ff_cold (35.14 dB) on the 85 MHz side, 0.3 to 0.6 dB more
intercept than attempt 1 at the same gain. That left more intercept than
the target needs and less gain than it needs at ss_cold, so the divider
chosen here (4.4 dB) is 0.5 dB milder.

## Corners

The table gives the design with the notch emulated at the four corners,
beside the previous design. The two-tone figures come from the scratch
two-tone decks as above, the conversion gain from a scratch copy of the
model bench's conv deck (benches/conv.sp, 0.9 us at 20 ps).

| Corner | Previous: gain, IIP3 85 / 115 MHz | Design and notch: two-tone gain | IIP3, 85 MHz side | IIP3, 115 MHz side | Conversion gain |
|---|---|---|---|---|---|
| tt | 40.65 dB, -25.38 / -24.24 dBm | 34.55 dB | -19.95 dBm | -18.41 dBm | 34.67 dB |
| ss_hot | 38.95 dB, -24.20 / -22.79 dBm | 33.03 dB | -19.32 dBm | -17.88 dBm | 33.07 dB |
| ss_cold | 37.04 dB, -25.36 / -23.68 dBm | 31.07 dB | -20.52 dBm | -18.74 dBm | 31.12 dB |
| ff_cold | 41.68 dB, -26.26 / -26.03 dBm | 35.67 dB | -20.73 dBm | -20.11 dBm | 35.95 dB |

The 85 MHz side is the worse at every corner, and the least intercept
(-20.73 dBm at ff_cold) is 1.27 dB above the stretch row. The conversion
gain at the crossings, from the same conv deck, is 37.88 dB at ff_hot_high,
36.65 dB at ff_hot_low, 34.42 dB at ss_bcs and 32.82 dB at ff_wcs, so the
least is 31.12 dB at ss_cold and the spread is 6.76 dB (note Conversion
gain spread over the corners).

The binding rows were run on the divider design (without the notch) with
`signoff sim signoff/nevrflx.toml BENCH --corner CORNER`, drawn cells
extracted. The previous design's S11 and NF come from the same benches on
a scratch configuration holding the previous diplexer_out.

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF | 1.81 dB | 2.07 dB | 1.63 dB | 1.58 dB |
| LNA NF, previous design | 1.77 dB | 2.04 dB | not run | not run |
| S11 | -12.09 dB | -11.38 dB | -12.78 dB | -13.10 dB |
| S11, previous design | -12.11 dB | -11.35 dB | -12.75 dB | -13.13 dB |
| Loop gain margin, least LO state | 25.80 dB | 26.01 dB | 27.41 dB | 24.30 dB |
| Least Vds - Vdsat | 190 mV | 91 mV | 75 mV | 177 mV |
| Supply current after start-up | 9.56 mA | 9.67 mA | 6.64 mA | 9.80 mA |
| Supply current, en low | 253 nA | 216 nA | 15 nA | 637 nA |

With the notch emulated, S11 at ss_hot is -10.85 dB and the NF 2.14 dB.
The loop margin rises by about 8 dB (18.63 dB at ss_cold before), because
the reflex loop runs through the mixer input as well.

## Model and budget

The model bench (`signoff sim` of signoff/nevrflx.toml model, drawn cells
extracted) gives the row's figure and the budget's terms. The previous
design was run as committed, the design with the notch emulated on a
scratch copy of the configuration whose schematics hold the emulating
diplexer_out. The table gives each term's intercept alone.

| Figure at tt | Previous design | Design and notch |
|---|---|---|
| Model IIP3 (the row) | -24.47 dBm | -17.77 dBm |
| Transistor two-tone, 85 MHz side | -25.38 dBm | -19.95 dBm |
| Transistor two-tone, 115 MHz side | -24.24 dBm | -18.41 dBm |
| Budget, whole | -25.14 dBm | -18.73 dBm |
| RF gain moved by the IF swing | -23.10 dBm | -16.93 dBm |
| IF output cubic | -18.09 dBm | -11.81 dBm |
| Mixer | -16.70 dBm | -8.48 dBm |
| Gate cubic, RF by IF by IF | -8.38 dBm | -2.11 dBm |
| Gate cubic, IF pass | -5.37 dBm | 0.90 dBm |
| Gate cubic, RF by RF by IF | 3.56 dBm | 3.50 dBm |
| Gate cubic, RF pass | 6.57 dBm | 6.51 dBm |
| RF pass gain | 19.62 dB | 13.35 dB |
| Conversion gain, transistors | 40.92 dB | 34.67 dB |
| Cascaded NF (nf_cascade) | 3.63 dB | 5.60 dB |

The model is 2.3 dB optimistic against the transistors on the 85 MHz side
at tt, so the row passes by more than the receiver does. The cascaded NF
is the price: the mixer's share of the noise factor grows from 0.24 to
0.97, and the stretch row nf_cascade (at most 6 dB) keeps 0.4 dB at tt.

At ss_hot, ss_cold and ff_cold the model bench with the notch emulated
gave no figure. Its slope check refused the model's two-tone runs at -65
and -55 dBm (IM3 slopes 2.35, 2.28 and 2.29 dB/dB, where 3 +- 0.5 is
needed), so iip3_stretch and every other model row read as not measured
there. At tt the same check passed at 2.52 dB/dB. At ss_cold the 115 MHz
line of the lower run lies 86.3 dB below the tones, about 7 dB above its
cubic share, while the 85 MHz line falls as the cube. The model's own run
at -45 dBm (its card from the same bench run, the deck at the higher
level) gives slopes of 1.00 and 2.92 dB/dB against the -55 dBm run and an
IIP3 of -17.84 dBm, against -18.24 dBm at -55 dBm. The model's tone
levels, set for an intercept near -25 dBm, therefore need raising by
10 dB before the row can be read at every corner. The transistor two-tone
above does not depend on them. The model bench now runs its two-tones at
-45 and -55 dBm per tone with 2 ps steps (note Model refit as wide-band
sections, a trial not adopted).

## Runs

The notch is emulated by xr_rt at 135 ohm (l=1.82u) in place of 186 ohm,
which takes 1.9 dB off the RF gain to the mixer at 900 MHz in an .ac of
the receiver at tt. Every figure with the notch comes from a scratch copy. The scratch two-tone and conv decks are
those that the model bench wrote at tt, with the corner's model sections,
temperature and supply put in their header and the changed devices edited
in the cell netlist. A transistor two-tone took about 300 CPU seconds and
a conv run at tt 200 CPU seconds (241 for the previous design) on the
loaded machine, under the shell's time. No bench was changed.
