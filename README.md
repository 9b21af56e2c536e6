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
layout. Each figure names the run that made it.

RESULTS_TABLE

## 3 Ports

The top cell `nevrflx` has the ports below.

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | antenna, 100 ohm differential, AC-coupled inside |
| lo_p, lo_n | input | 800 MHz LO, DC-coupled to the quad gates, self-biased at vlo_cm |
| if_p, if_n | output | 100 MHz IF, source-follower outputs, common mode near 0.6 V |
| vdd, vss | supply | 1.14 to 1.26 V |

## 4 External coils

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

## 5 Use

Two commands do all the set-up on a fresh machine with ngspice, the
ihp-sg13g2 kit under PDK_ROOT and signoff on the PATH. Each installs the
Python packages it needs (requirements.txt).

| Command | What it does |
|---|---|
| `make` | runs the down-conversion at tt, prints the conversion gain and writes doc/plots/conv_spectrum_tt.png |
| `make test` | runs the pytest tests of the FFT measurement and `signoff run` on every configuration in signoff/ |
| `make gm3` | DC sweep of the LNA device at tt, recorded in doc/runs/lna_gm3_tt.txt |

CI runs `make test` through .ci/run and then prints signoff/pending.

## 6 Sign-off

The project needs `signoff`, the sign-off tool of this design flow. It
runs the benches of signoff/nevrflx.toml at the corners of the locked
limits (tt, ss_hot, ss_cold, ff_cold) and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists every part of the specification that is
not built yet.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaves, parents and the coil model |
| benches/ | ngspice decks of the sign-off benches and their fixture |
| measure/ | FFT measurement run after the conv, idle and leak benches |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| tests/ | pytest tests of the measurement, with their cases |
| doc/ | design review findings, design notes, plots and recorded runs |
