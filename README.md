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

The table gives the first-cut results on the schematic, which is the
transistor netlists of the leaf blocks with estimated wire loads and no
layout.

Every figure below comes from `signoff run signoff/nevrflx.toml`, as .ci/run
calls it, on the schematic. The worst value is taken over the four corners of
the locked limits (tt, ss_hot, ss_cold, ff_cold).

| Row | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Conversion gain at tt (conv_gain_typical) | at least 28 dB | 38.2 dB | 38.2 dB | tt | conv |
| Conversion gain (conv_gain) | at least 28 dB | 38.2 dB | 33.8 dB | ss_cold | conv |
| Supply power (supply_power) | at most 14 mW | 10.5 mW | 10.5 mW | tt only | conv |
| LNA noise figure at 900 MHz (lna_nf) | at most 4.0 dB | 1.75 dB | 1.99 dB | ss_hot | nf |
| S11, 880 to 920 MHz (s11) | at most -8 dB | -22.6 dB | -21.9 dB | ff_cold | s11 |
| Reflex loop gain margin (loop_gain_margin) | at least 10 dB | 12.8 dB | 12.4 dB | ss_hot | loop |
| Largest idle line at the IF pins (no_oscillation) | at most -50 dBV | -102.1 dBV | -101.1 dBV | ss_cold | idle |
| Supply current after a 50 us ramp (bias_startup) | at least 5 mA | 9.14 mA | 6.15 mA | ss_cold | startup |
| LO-to-IF feedthrough, 10 mismatch samples (stretch) | none | | -101.6 dBV | tt, largest sample | leak |
| LO leakage at the antenna, 10 mismatch samples (stretch) | none | | -83.8 dBm | tt, largest sample | leak |
| Model agreement, IIP3 from the model, cascaded NF | see limits | | not measured | | model, not built |

The loop margin is -20 log10 of the largest loop gain magnitude over 1 MHz to
10 GHz, whatever its phase, so it never reads higher than the margin at the
phase crossing. Its worst case is common mode with the balun centre tap open;
the differential cases have 24 dB or more. The rows that need the model are
listed in signoff/pending with the parts that are not built yet.

Two sweeps are make targets, recorded under doc/runs/: `make dr1` gives the
branch impedances of diplexer_in at the four corners (at 100 MHz the RF branch
is 872 ohm or more, at 900 MHz the IF branch 4.46 kohm or more, and the IF
branch loses at most 0.62 dB at 100 MHz), and `make gm3` gives the LNA
device's gm3 and third-order intercept voltage at tt (47 mS, 4.7 A/V^3 and
283 mV per side).

## 3 Measurement

The conversion gain is the 100 MHz line of the differential IF voltage over
the 900 MHz line of the available source voltage (half the differential
EMF), both taken by measure/post.py from the last 100 ns of a 400 ns
transient. The record is resampled to 4096 uniform points and transformed
without a taper, since 100 ns holds whole periods of 100, 800 and 900 MHz.
The idle figure is the largest line of the differential or common-mode IF
voltage in the last 100 ns after the kick, in dBV rms, with DC and the LO
harmonics left out and the straight line through the window's two ends
removed first, so that a slow settling tail does not read as a line. The
noise figure is taken at the mixer RF input with the quad balanced, and adds
the 290 K noise of the 100 ohm source to the rest of the circuit's noise
referred to the source EMF.

The IF spectrum at tt is plotted in doc/plots/conv_spectrum_tt.png by `make`
(schematic). The rising floor below 300 MHz is the slow settling of the bias
and DC-block nodes during the 400 ns run, which the untapered window shows as
leakage. Near 100 MHz it lies about 55 dB below the IF line, so it moves the
gain by less than 0.02 dB.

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
| gate | diplexer_in | 22 nH | 900 MHz | 2 |
| IF branch | diplexer_in | 800 nH | 100 MHz | 2 |
| degeneration | lna | 1.5 nH | 900 MHz | 2 |
| common-mode degeneration | lna | 15 nH | 200 MHz | 1 |
| 900 MHz tank | diplexer_out | 7.5 nH | 900 MHz | 2 |
| 100 MHz tank | diplexer_out | 190 nH | 100 MHz | 2 |
| output trap | diplexer_out | 150 nH | 100 MHz | 2 |
| IF low-pass | diplexer_out | 330 nH | 100 MHz | 2 |

## 6 Use

Two commands do all the set-up on a fresh machine with ngspice, the
ihp-sg13g2 kit under PDK_ROOT and signoff on the PATH. Each installs the
Python packages it needs (requirements.txt).

| Command | What it does |
|---|---|
| `make` | runs the down-conversion at tt, prints the conversion gain and writes doc/plots/conv_spectrum_tt.png |
| `make test` | runs the pytest tests of the FFT measurement and `signoff run` on every configuration in signoff/ |
| `make gm3` | DC sweep of the LNA device at tt, recorded in doc/runs/lna_gm3_tt.txt |
| `make dr1` | branch impedances of diplexer_in at the four corners, recorded in doc/runs/diplexer_in_z.txt |

CI runs `make test` through .ci/run and then prints signoff/pending.

## 7 Sign-off

The project needs `signoff`, the sign-off tool of this design flow. It
runs the benches of signoff/nevrflx.toml at the corners of the locked
limits (tt, ss_hot, ss_cold, ff_cold) and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists every part of the specification that is
not built yet.

## 8 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaves, parents and the coil model |
| benches/ | ngspice decks of the sign-off benches and their fixture |
| measure/ | FFT measurement run after the conv, idle and leak benches |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| tests/ | pytest tests of the measurement, with their cases |
| doc/ | design review findings, design notes, plots and recorded runs |
