# RF branch for the notch and the stretch IIP3

## Design

The RF branch of diplexer_out takes the 900 MHz tank tap to the mixer
input through a 0.56 pF DC block (xc_o), with a 0.42 pF shunt (xc_sh) and
the image notch (xc_im 2.07 pF in series with xl_im 25 nH, Q = 10, 700 MHz)
from each mixer input to vss. Above 700 MHz the notch is an inductive
shunt (j56 ohm at 900 MHz) that resonates with the branch capacitors above
the band. It sets the RF at the mixer about 9 dB below the branch before
the notch (1 pF block, 0.4 pF shunt) at tt, which the stretch IIP3 needs
(note Stretch IIP3 by the RF gain). The tank, its load and the cascode are
as they were.

The branch peak stays above the band, so the 900 MHz gain moves with
cmim, higher at wcs and lower at bcs. The mixer's own gain moves the other
way (lowest at the rppd wcs corners), so the conversion gain spreads less
than the mixer does. The loss is taken in the shunt rather than in a small
xc_o, because the LNA noise figure at the mixer input grows as xc_o shrinks
(note LNA noise figure and the RF DC block). The FM-band trap at the
antenna pins became 25 nH with 104.4 pF, because the IF rejection falls
with the conversion gain (note IF rejection after the RF divider).

The table gives the gain from the antenna EMF to the mixer input at
900 MHz, from an .ac of the receiver with the quad balanced (scratch runs,
extracted core).

| Corner | Before the notch | Notch branch, first cut | This branch |
|---|---|---|---|
| tt | 13.70 dB | 12.25 dB | 4.85 dB |
| ss_hot | 13.90 dB | 15.10 dB | 6.94 dB |
| ss_cold | 13.33 dB | 14.53 dB | 6.39 dB |
| ff_cold | 12.97 dB | 8.15 dB | 1.53 dB |

## Attempts

Each attempt was aimed with the .ac above and checked with the transistor
two-tone (-45 dBm per tone at 895 and 905 MHz, 800 MHz LO, 1 us at 10 ps,
lines from the last 200 ns, the worse IM3 side given) and the benches
named. The target is -21 dBm at tt, ss_hot, ss_cold and ff_cold, 1 dB
above the stretch row for the model's error.

| Attempt | xc_o | xc_sh | Notch | FM trap | Result |
|---|---|---|---|---|---|
| A | 0.35 pF | 0.45 pF | 35 nH, 1.48 pF | 40 nH, 65.2 pF | IIP3 -18.07 dBm at tt, -21.09 dBm at ss_cold, -16.61 dBm at ff_cold; IF rejection 38.33 dB at ff_cold |
| B | 0.37 pF | 0.30 pF | 35 nH, 1.48 pF | 25 nH, 104.4 pF | IIP3 -17.75, -19.51, -20.56, -16.22 dBm (tt, ss_hot, ss_cold, ff_cold); IF rejection 44.65 dB at ss_cold, 42.31 dB at ff_cold; LNA NF 2.52 dB at ss_hot, 2.63 dB at ff_cold |
| C (design) | 0.56 pF | 0.42 pF | 25 nH, 2.07 pF | 25 nH, 104.4 pF | every target of the four corners, figures below |

Attempt A missed the IIP3 at ss_cold, where the branch gives the most RF,
and the IF rejection at ff_cold. Attempt B met the IIP3 and the IF
rejection and missed the noise figure. The .ac grids behind them swept
xc_o from 0.3 to 0.55 pF and xc_sh from 0.2 to 1.2 pF with notch coils of
20 to 70 nH. Over the whole grid the 900 MHz gain at ss_cold stays
3.9 to 9.1 dB above that at ff_cold, so the IIP3 at ss_cold and the
conversion gain at ff_cold bound the branch from both sides.

## Corners

The two-tone figures come from scratch decks of benches/model/tones.sp
with the corner's header and netlist as signoff writes them (taken from an
s11 run of the design at that corner). Every other figure comes from
`signoff sim signoff/nevrflx.toml BENCH --corner CORNER`, drawn cells
extracted.

The table gives the design at the four corners.

| Figure | Target | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Two-tone gain to the IF pins | | 32.08 dB | 32.96 dB | 31.19 dB | 30.21 dB |
| Two-tone IIP3, 85 MHz side | | -18.18 dBm | -19.69 dBm | -20.48 dBm | -15.83 dBm |
| Two-tone IIP3, 115 MHz side | | -18.02 dBm | -18.61 dBm | -19.17 dBm | -16.69 dBm |
| Two-tone IIP3, worse side | at least -21 dBm | -18.18 dBm | -19.69 dBm | -20.48 dBm | -16.69 dBm |
| Conversion gain (conv) | at least 30 dB | 32.25 dB | 32.15 dB | 30.30 dB | 31.13 dB |
| Image rejection (selectivity) | at least 15 dB | 24.74 dB | 22.37 dB | 22.23 dB | 19.91 dB |
| IF rejection (selectivity) | at least 40 dB | 51.08 dB | 45.65 dB | 44.13 dB | 42.61 dB |
| LNA NF (nf) | at most 2.5 dB | 2.20 dB | 2.36 dB | 1.89 dB | 2.23 dB |
| S11 (s11) | at most -10 dB | -17.81 dB | -15.24 dB | -17.81 dB | -17.51 dB |
| Loop gain margin, least LO state (loop) | at least 13 dB | 28.94 dB | 29.36 dB | 31.32 dB | 27.06 dB |

The least intercept is -20.48 dBm at ss_cold, 0.52 dB above the target,
where the conversion gain is also least (30.30 dB). The IM3 side that
binds is the 85 MHz side except at ff_cold. Against the first cut of the
notch branch (doc/runs/selectivity.txt) the IF
rejection fell by 11.9 dB at tt, by 0.9 dB at ff_cold and by 0.05 dB at
ss_cold and rose by 0.5 dB at ss_hot, and the image rejection fell by 4.1
to 4.3 dB.
S11 improved at every corner (-15.72, -13.26, -15.52 and -18.35 dB
before).

The conversion gain at the crossings of benches/crossings.toml comes
from the conv bench on a copy of the configuration with the crossing
added, as make crossings builds it.

| Crossing | Conversion gain |
|---|---|
| ff_hot_low | 31.70 dB |
| ff_hot_high | 33.02 dB |
| ss_bcs | 29.39 dB |
| ff_wcs | 32.22 dB |

Over the corners and crossings the conversion gain runs from 29.39 dB at
ss_bcs to 33.02 dB at ff_hot_high, a spread of 3.63 dB against 4.73 dB
for the first cut of the notch branch. At ss_bcs it is 0.61 dB short of
30 dB. The branch gives its least RF there (cmim bcs) while the mixer
has only its slow devices, and the IIP3 at ss_cold leaves no room to
raise the RF at bcs alone.

## Runs

The .ac and .noise decks and the two-tone decks live in the build folder
only. The model bench was not run on this branch, so the model IIP3 row,
the model's gain error and nf_cascade are still to be taken. The
selectivity bench was not run at the crossings, nor headroom, idle,
startup, leak and ramp at any corner. The new trap and notch reach vss
through capacitors only, so no bias point moves.
