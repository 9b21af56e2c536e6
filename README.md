# nevrflx

nevrflx is a 900 MHz reflex receiver front end for IHP SG13G2 at 1.2 V. One
pseudo-differential, inductively degenerated cascode LNA amplifies the antenna
tone at 900 MHz. A double-balanced Gilbert mixer driven by an 800 MHz LO takes
it down to 100 MHz, an RC low-pass returns it to the LNA gates, and the same
LNA amplifies it again at 100 MHz. Band-pass and band-stop diplexers at the
LNA input and output steer the two frequencies, and a source-follower buffer
drives the differential IF pins. The reflex arrangement follows *RF CMOS
receiver front-end using a reflex amplifier* (chapters 3, 4 and 6). Every
circuit is a hand-written SPICE subcircuit of sg13_lv MOS, rppd and cap_cmim;
the coils are lumped models of external parts with a Q of 10.

## 1 Block diagram

```
 rf_p/n ─▶ diplexer_in ─▶ lna_core ─▶ diplexer_out ─RF─▶ gilbert ◀── lo_p/n
              ▲  (RF+IF)                 │                  │
              │                          IF                 IF
              └────── if_return ◀────────┼──────────────────┘
                                         ▼
                                     if_buffer ─▶ if_p/n (1 kohm ∥ 1 pF)
 bias ─▶ every block
```

## 2 Results

The receiver simulates the three drawn cells (lna_core, gilbert, bias) as
their extracted netlists, capacitance only, with the fingers of each device
folded together (section 8). The other leaf blocks are transistor or
passive schematics with estimated wire loads.

Every figure in the table comes from `signoff run signoff/nevrflx.toml`, as
.ci/run calls it, with the drawn cells extracted. The worst value is taken
over the four corners of the locked limits (tt, ss_hot, ss_cold, ff_cold).
signoff labels these rows "on the schematic" because five leaf blocks are
not drawn; its run notes name the drawn cells as extracted.

| Row | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Conversion gain at tt (conv_gain_typical) | at least 28 dB | 40.7 dB | 40.7 dB | tt | conv |
| Conversion gain (conv_gain) | at least 28 dB | 40.7 dB | 36.3 dB | ss_cold | conv |
| Supply power (supply_power) | at most 14 mW | 10.8 mW | 10.8 mW | tt only | conv |
| LNA noise figure at 900 MHz (lna_nf) | at most 4.0 dB | 1.81 dB | 2.08 dB | ss_hot | nf |
| S11, 880 to 920 MHz (s11) | at most -8 dB | -12.0 dB | -11.4 dB | ss_hot | s11 |
| Reflex loop gain margin (loop_gain_margin) | at least 10 dB | 16.4 dB | 15.7 dB | ff_cold | loop |
| Largest idle line at the IF pins (no_oscillation) | at most -50 dBV | -123.7 dBV | -120.9 dBV | ff_cold | idle |
| Supply current after a 50 us ramp (bias_startup) | at least 5 mA | 9.14 mA | 6.15 mA | ss_cold | startup |
| LO-to-IF feedthrough, 10 mismatch samples (stretch) | none | | -96.0 dBV | tt, largest sample | leak |
| LO leakage at the antenna, 10 mismatch samples (stretch) | none | | -77.2 dBm | tt, largest sample | leak |
| Model agreement, IIP3 from the model, cascaded NF | see limits | | not measured | | model, not built |

The loop margin is -20 log10 of the largest loop gain magnitude over 1 MHz to
10 GHz, whatever its phase, so it never reads higher than the margin at the
phase crossing. Its worst case is common mode with the balun centre tap open;
the differential cases have 23.9 dB or more. The rows that need the model are
listed in signoff/pending with the parts that are not built yet.

Each drawn cell also has a configuration of its own, with one row on that
cell alone, simulated on Magic's extraction of it. The table gives the worst
of the four corners from `signoff run signoff/CELL.toml`, which also holds
the cell to zero DRC errors and an LVS match.

| Cell | Row | Limit | Worst | Worst at | Area |
|---|---|---|---|---|---|
| lna_core | gm of one half at 2.5 mA (lna_core_gm) | at least 42 mS | 44.2 mS | ss_hot | 133.0 x 31.6 um, 4,203 um2 |
| gilbert | static-state gain into 400 ohm loads (gilbert_gain) | at least 12 dB | 13.2 dB | ff_cold | 31.5 x 36.6 um, 1,156 um2 |
| bias | ringing after a +5 % supply step (bias_settling) | at most 10 % | 0.009 % | ss_cold | 166.1 x 80.5 um, 13,373 um2 |

The bias row is the swing of the core current past its final value after
its first excursion, in percent of that excursion. It reads the ringing of
the constant-gm loop. The first excursion itself is the supply edge coupling
into the mirror gate (68 to 186 % of the final change), which the bench
prints as overshoot_pct but does not judge.

The corner crossings that the ranges allow were run once outside CI with
`make crossings`, recorded in doc/runs/crossings.txt: ss_cold, ff at 1.14 V
and 85 C (ff_hot_low), ss with bcs passives (ss_bcs) and ff with wcs
passives (ff_wcs). Every row holds at each of them. The least figures are
36.3 dB of conversion gain (ss_cold), 2.01 dB of noise figure (ff_hot_low),
-11.4 dB of S11 (ss_bcs), 14.5 dB of loop margin (ff_hot_low) and 42.8 mS
for lna_core_gm (ff_hot_low). The supply power is 14.7 mW at ff_hot_low,
where no row limits it.

`make mismatch` ran leak and loop with 100 fixed-seed samples at tt
(doc/runs/mismatch.txt). Over the 100 samples the least loop margin is
15.1 dB (median 16.2 dB), the largest LO-to-IF feedthrough -94.7 dBV
(median -107.3 dBV) and the largest LO leakage at the antenna -76.7 dBm
(median -89.1 dBm). CI keeps 10 samples of leak.

Two sweeps are make targets, recorded under doc/runs/: `make dr1` gives the
branch impedances of diplexer_in at the four corners, and `make gm3` gives
the LNA device's gm3 and third-order intercept voltage at tt. At 100 MHz the
RF branch of diplexer_in is 697 ohm or more, at 900 MHz the IF branch is
4.46 kohm or more, and the IF branch changes the 100 MHz level by -0.47 to
+0.62 dB. The LNA device gives 46.9 mS, 4.7 A/V^3 and 283 mV per side. Both
are on the schematic of their block.

## 3 Measurement

The conversion gain is the 100 MHz line of the differential IF voltage over
the 900 MHz line of the available source voltage (half the differential
EMF), both taken by measure/post.py from the last 100 ns of a 1.6 us
transient. The record is resampled to 4096 uniform points and transformed
without a taper, since 100 ns holds whole periods of 100, 800 and 900 MHz.
post.py also prints the gain of the 100 ns before (gain_prev_db). The two
agree within 0.033 dB at every corner and crossing, because the LNA gate
bias, which moves when the LO starts, settles with about 1.3 us. The idle
figure is the largest line of the differential or common-mode IF voltage in
the last 100 ns after the kick, in dBV rms, with DC and the LO harmonics left
out and the straight line through the window's two ends removed first, so
that a slow settling tail does not read as a line. The noise figure is taken
at the mixer RF input with the quad balanced, and adds the 290 K noise of the
100 ohm source to the rest of the circuit's noise referred to the source EMF.

The IF spectrum at tt is plotted in doc/plots/conv_spectrum_tt.png by `make`
(drawn cells extracted). The skirt beside the IF line is the last of the
gate bias settling, which the untapered window shows as leakage. It lies
about 65 dB below the line, so it moves the gain by less than 0.01 dB.

## 4 Ports

The top cell `nevrflx` has the ports below.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | antenna, 100 ohm differential, AC-coupled inside |
| lo_p, lo_n | input | 800 MHz LO, DC-coupled to the quad gates, self-biased at vlo_cm |
| if_p, if_n | output | 100 MHz IF, source-follower outputs, common mode near 0.6 V |
| vdd, vss | supply | 1.14 to 1.26 V |

## 5 External coils

Every coil is an external part, modelled as L with a series R that gives
Q = 10 at its design frequency f0 (circuits/coil.spice). Each of the
differential ones is fitted once per half.

| Coil | Block | L | f0 | Count |
|---|---|---|---|---|
| input trap | diplexer_in | 200 nH | 100 MHz | 2 |
| gate | diplexer_in | 26 nH | 900 MHz | 2 |
| IF branch | diplexer_in | 800 nH | 100 MHz | 2 |
| degeneration | lna | 1.5 nH | 900 MHz | 2 |
| common-mode degeneration | lna | 15 nH | 200 MHz | 1 |
| 900 MHz tank | diplexer_out | 7.5 nH | 900 MHz | 2 |
| 100 MHz tank | diplexer_out | 190 nH | 100 MHz | 2 |
| output trap | diplexer_out | 150 nH | 100 MHz | 2 |
| IF low-pass | diplexer_out | 330 nH | 100 MHz | 2 |

## 6 Use

Two commands do all the set-up on a fresh machine with ngspice, KLayout,
Magic, Netgen, the ihp-sg13g2 kit under PDK_ROOT and signoff on the PATH.
Each installs the Python packages it needs (requirements.txt), and each
draws and extracts the core first.

| Command | What it does |
|---|---|
| `make` | runs the down-conversion at tt, prints the conversion gain and writes doc/plots/conv_spectrum_tt.png |
| `make test` | runs the pytest tests, the rule measurement on the drawn cells and `signoff run` on every configuration in signoff/ |
| `make gds` | draws lna_core, gilbert and bias into build/gds/ |
| `make extracted` | extracts the drawn cells with `signoff extract` and folds their fingers, into build/extracted/ |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn cells |
| `make layout-plot` | writes doc/plots/layout_core.png from the GDS |
| `make crossings` | runs every receiver bench, diplexer_in_z and each cell's own bench at the corner crossings, recorded in doc/runs/crossings.txt (use -j) |
| `make mismatch` | runs leak and loop with 100 fixed-seed samples at tt, recorded in doc/runs/mismatch.txt |
| `make gm3` | DC sweep of the LNA device at tt, recorded in doc/runs/lna_gm3_tt.txt |
| `make dr1` | branch impedances of diplexer_in at the four corners, recorded in doc/runs/diplexer_in_z.txt |

CI runs `make test` through .ci/run and then prints signoff/pending.

## 7 Sign-off

The project needs `signoff`, the sign-off tool of this design flow. It runs
the benches of signoff/nevrflx.toml at the corners of the locked limits (tt,
ss_hot, ss_cold, ff_cold) and holds each figure to the specification.
signoff/lna_core.toml, signoff/gilbert.toml and signoff/bias.toml each hold
one drawn cell to zero DRC errors in the kit's deck, an LVS match and one
row of its own at the same four corners. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which also lists every part of the
specification that is not built yet.

Two faults are planted in copies of the project. startup_never_off puts the
gate of the start-up sense device on vss in the bias schematic and drawing,
and must fail bias_startup. quad_gate_wrong_lo puts the gate of quad device
q3 on lo_n in the gilbert drawing, and must fail LVS.

## 8 Drawn core

layout/core.py draws lna_core, gilbert and bias with the kit's PCells,
run inside KLayout, one module a cell. Wires are placed at explicit
coordinates. doc/plots/layout_core.png shows the three cells.

| Cell | Size | Matching |
|---|---|---|
| lna_core | 133.0 x 31.6 um | halves mirrored about the centre line, each CS device in two rows of 120 fingers with its cascode row above it, mid node on Metal3 columns between them, ptap mesh around every row |
| gilbert | 31.5 x 36.6 um | quad as a two-row common centroid of 4-finger units (q1 q2 q3 q4 q4 q3 q2 q1 over q3 q4 q1 q2 q2 q1 q4 q3), RF pair interleaved in two rows, dummies at both ends of every row, LO tracks across the full width so that each LO pin couples equally to both IF outputs (1.14 and 1.17 fF), ptap ring |
| bias | 166.1 x 80.5 um | PMOS mirror units in one row in a shared NWell with dummies at both ends, each NMOS replica under its mirror output, rppd and five cap_cmim in the cell, ptap strips |

Magic's extraction holds one device per finger, 720 for lna_core, which makes
a receiver transient six times slower and gives each finger the model's full
outer fringe. layout/fold.py folds the fingers of each device back into one
device with the summed w, ng and junction areas and keeps every wiring
capacitor. The receiver simulates that netlist through the cells' extracted
key; signoff checks that it matches the schematic and holds Magic's
capacitance. The cells' own configurations simulate Magic's netlist as it
is.

layout/rules.py measures two of the kit's rules on each GDS, apart from the
kit's deck: the largest distance from any part of an N+ area outside an NWell
to a substrate tie (LU.b, at most 20 um), and the least space beside a wide
line on Metal1 to Metal5 and TopMetal2. It runs in `make test`. The largest
tie distances are 3.71 um (lna_core), 8.00 um (gilbert) and 8.60 um (bias),
and the least spaces beside wide lines are 0.25 um on Metal2 (gilbert, at
least 0.24 um) and 0.54 um on Metal1 (bias, at least 0.22 um).

## 9 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaves, parents and the coil model |
| layout/ | drawing of the core, finger folding, rule measurement and layout plot |
| benches/ | ngspice decks of the sign-off benches, their fixture and the crossing corners |
| measure/ | FFT measurement of the conv, idle and leak benches and the mismatch spread |
| signoff/ | sign-off configurations, the copy of the locked limits, pending list |
| tests/ | pytest tests of the measurements, the folding and the rules, with their cases and planted faults |
| doc/ | design review findings, design notes, plots and recorded runs |
