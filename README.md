# nevrflx

nevrflx is a 900 MHz reflex receiver front end for IHP SG13G2 at 1.2 V. One
pseudo-differential, inductively degenerated cascode LNA amplifies the antenna
tone at 900 MHz. A double-balanced Gilbert mixer driven by an 800 MHz LO takes
it down to 100 MHz, an RC low-pass returns it to the LNA gates, and the same
LNA amplifies it again at 100 MHz. Band-pass and band-stop diplexers at the
LNA input and output steer the two frequencies, and a source-follower buffer
drives the differential IF pins. An image notch at the mixer input and a
trap at each antenna pin reject the 700 MHz image and antenna tones in the
FM broadcast band. The reflex arrangement follows *RF CMOS
receiver front-end using a reflex amplifier* (chapters 3, 4 and 6). An
enable pin (en) powers the receiver down to leakage between pages, and a
fast start settles its bias islands within 0.5 us of waking. Every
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
 en ─▶ bias ─▶ every block (fast start to the lna and mixer gate bias)
```

## 2 Datasheet

doc/datasheet.rst is the datasheet: ports, operating conditions, the
external coils, the LO drive, every result at the corners and crossings,
the behavioural model, the layout and the verification, with each figure
marked as coming from the model, the schematic or the extracted layout and
naming the run that made it.

The table below gives the worst case of each binding row over the four
corners of the locked limits (tt, ss_hot, ss_cold, ff_cold), and the rows
of the project's own. The transistor rows come from `signoff run
signoff/nevrflx.toml` with lna_core, gilbert and bias simulated from their
extracted netlists, and the model rows from the model bench in the same
run.

| Row | Limit | Worst | At |
|---|---|---|---|
| Conversion gain | at least 28 dB | 30.3 dB | ss_cold |
| Supply power at tt | at most 14 mW | 11.3 mW | tt |
| LNA noise figure | at most 4.0 dB | 2.36 dB | ss_hot |
| S11, 880 to 920 MHz | at most -8 dB | -15.2 dB | ss_hot |
| Reflex loop gain margin | at least 10 dB | 27.1 dB | ff_cold |
| Largest idle line | at most -50 dBV | -112.9 dBV | tt |
| Supply current after start-up | at least 5 mA | 6.64 mA | ss_cold |
| Model gain against transistors | at most 1.5 dB | 0.78 dB | ss_hot |
| IIP3 from the model | at least -28 dBm | -22.5 dBm | ss_hot |
| Conversion gain floor of the linearity plan | at least 30 dB | 30.3 dB | ss_cold |
| IIP3 from the model at tt (stretch limit) | at least -22 dBm | -18.5 dBm | tt |
| Image rejection, 693 MHz | at least 15 dB | 19.9 dB | ff_cold |
| Rejection of a 100 MHz antenna tone | at least 40 dB | 42.6 dB | ff_cold |
| Wake-up time from en | at most 10 us | 0.59 us | ss_cold |
| Fast start, en to fast falling | at most 0.5 us | 0.47 us | ss_cold |
| LNA gates settled after a 5 us or 1 ms ramp | at most 10 us | 6.39 us | ss_cold |
| Supply current, en low, tt | at most 1 uA | 253 nA | tt |
| Supply current, en low | at most 10 uA | 637 nA | ff_cold |
| Supply current after restart | within 2 % | 0.016 % | ff_cold |
| Least Vds - Vdsat | at least 50 mV | 75 mV | ss_cold |

These figures come from a whole run of .ci/run in a fresh clone of commit
307da55 (extracted cells). The crossings are in doc/datasheet.rst.

The stretch IIP3 of -22 dBm is met by the transistor two-tone at every
corner but by the model only at tt, ss_cold and ff_cold (-22.5 dBm at
ss_hot). The cascaded noise figure estimate exceeds its 6 dB stretch row at
tt and ff_cold, the conversion gain floor of 30 dB misses at the ss_bcs
crossing (29.4 dB), and the gilbert cell's own gain row is not met once the
cell is loaded by if_return as in the receiver (signoff/pending).

## 3 Use

Two commands do all the set-up on a fresh machine with ngspice, OpenVAF,
KLayout, Magic, Netgen, the ihp-sg13g2 kit under PDK_ROOT and signoff on the
PATH. Each installs the Python packages it needs (requirements.txt), draws
and extracts the core, and compiles the Verilog-A model first.

| Command | What it does |
|---|---|
| `make` | runs the down-conversion at tt, prints the conversion gain and writes doc/plots/conv_spectrum_tt.png |
| `make test` | runs the pytest tests, the rule measurement on the drawn cells and `signoff run` on every configuration in signoff/ |
| `make gds` | draws lna_core, gilbert and bias into build/gds/ |
| `make extracted` | extracts the drawn cells with `signoff extract` and folds their fingers, into build/extracted/ |
| `make rules` | measures LU.b, the wide-metal spacing and the current density of every port net on the drawn cells, at currents it simulates at every corner and crossing |
| `make settle` | runs conv at tt and ss_cold to 0.9 us and to 5 us and records each figure against the long run in doc/runs/settle.txt (use -j4) |
| `make layout-plot` | writes doc/plots/layout_core.png from the GDS |
| `make crossings` | runs every receiver bench, diplexer_in_z and each cell's own bench at the corner crossings, recorded in doc/runs/crossings.txt (use -j) |
| `make mismatch` | runs leak and loop with 100 fixed-seed samples at tt, recorded in doc/runs/mismatch.txt |
| `make gm3` | DC sweep of the LNA device at tt, recorded in doc/runs/lna_gm3_tt.txt |
| `make dr1` | branch impedances of diplexer_in at the four corners, recorded in doc/runs/diplexer_in_z.txt |
| `make model` | runs the model bench at tt, prints the cascade budget and writes doc/plots/two_tone_tt.png |
| `make model-corners` | runs the model bench at every corner and crossing, recorded in doc/runs/model_corners.txt (use -j) |
| `make selectivity` | the selectivity bench and the half-IF tone run at every corner and crossing, recorded in doc/runs/selectivity.txt (use -j) |
| `make p1db` | input P1dB at every corner and crossing, recorded in doc/runs/p1db.txt (use -j) |
| `make sheet-plots` | NF and S11 against frequency and the worst-case loop gain, into doc/plots/ |

CI runs `make test` through .ci/run and then prints signoff/pending.
make test runs pytest, the current-density rules and the four sign-off
configurations side by side, each into its own log under build/test, and
prints the logs in a fixed order when all have ended.

The run of commit 307da55 took 26.2 minutes on 8 cores, over the target
of 15 minutes. `signoff run signoff/nevrflx.toml` took 19.9 minutes of it
for its rows and 5.6 minutes for its faults. The machine ran slower than
when the table below was taken: conv at tt took 177 s for commit e516048
and 185 s for 307da55, run side by side, against 103 s in the table, so
the design itself adds about 5 % to a transient. The earlier run of commit
c93618d took 13.6 minutes. The model bench's selectivity run (1 us at
20 ps) takes the place of its second conv run, and its two-tones at 2 ps
add about 20 s. The table gives the CPU seconds of each bench at tt as
measured for commit c93618d, one ngspice thread a run. The transient
benches run at four corners, and leak runs 10 mismatch samples at tt
only.

| Bench | CPU seconds at tt | Measured by |
|---|---|---|
| conv (0.9 us, 20 ps steps) | 103 | scratch copy of the CI deck under the shell's time |
| idle (two receivers, 1.1 us) | 279 | scratch copy of the CI deck under the shell's time |
| model (block runs, fit, model runs, transistor conv and two-tone; now the selectivity deck in place of conv) | 460 | `signoff sim signoff/nevrflx.toml model --corner tt` under the shell's time |
| leak, one sample (0.5 us, 20 ps steps) | 55 | scratch copy of the CI deck under the shell's time |
| ramp (5 us and 1 ms ramps) | 52 | `signoff sim ... --corner tt -j 1`, before these changes |
| startup | 31 | as ramp |
| loop | 11 | as ramp |
| headroom | 7 | as ramp |
| nf | 6 | as ramp |
| s11 | 6 | as ramp |
| bias_step (signoff/bias.toml) | 18 | as ramp |
| lna_core (signoff/lna_core.toml) | 21 | as ramp |
| gilbert (signoff/gilbert.toml) | 3 | as ramp |

The extracted receiver costs about 175 CPU seconds for each microsecond
of transient at 10 ps steps, almost all of it in the evaluation of its
transistors. conv, idle and leak therefore run with steps of at most 20 ps
and trtol=20, which costs conv 0.04 dB of gain at tt, and the model's LNA
block run starts from the operating point (doc/notes/ci-time-records.md).

## 4 Sign-off

The project needs `signoff`, the sign-off tool of this design flow. It runs
the benches of signoff/nevrflx.toml at the corners of the locked limits (tt,
ss_hot, ss_cold, ff_cold) and holds each figure to the specification.
signoff/lna_core.toml, signoff/gilbert.toml and signoff/bias.toml each hold
one drawn cell to zero DRC errors in the kit's deck, an LVS match and one
row of its own at the same four corners. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which also lists every part of the
specification that is not built yet.

Four faults are planted in copies of the project. startup_never_off puts
the gate of the start-up sense device on vss in the bias schematic and
drawing, and must fail bias_startup. startup_pull_up_ungated leaves the
start-up pull-up's gate on vss instead of the inverted enable, in the
schematic and drawing, and must fail the power-down current at tt.
quad_gate_wrong_lo puts the gate of quad device q3 on lo_n in the gilbert
drawing, and must fail LVS. rf_tank_load_open makes the load resistors of
the 900 MHz tank ten times too long, and must fail the stretch intercept
at tt (iip3_linearity_typical, at least -22 dBm), which the receiver meets
since its RF branch gives the mixer less RF. The row is at tt alone, so
that the fault's rerun is one model bench.

## 5 Drawn core

layout/core.py draws lna_core, gilbert and bias with the kit's PCells, run
inside KLayout, one module a cell, with wires at explicit coordinates.
layout/fold.py folds Magic's per-finger extraction back into one device per
transistor for the receiver benches, and layout/rules.py measures LU.b,
the wide-metal spacing and the current density of the wiring apart from the
kit's deck. The datasheet gives the
cells' sizes, matching and rule figures.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaves, parents and the coil model |
| layout/ | drawing of the core, finger folding, rule measurement and layout plot |
| benches/ | ngspice decks of the sign-off benches, the model bench's block runs (benches/model/), their fixture and the crossing corners |
| measure/ | FFT, two-tone, selectivity and P1dB measurement, the mismatch spread and the plots |
| model/ | Verilog-A model, its bench, the fit and the cascade budget |
| signoff/ | sign-off configurations, the copy of the locked limits, pending list |
| tests/ | pytest tests of the measurements, the folding and the rules, with their cases and planted faults |
| doc/ | datasheet, design review findings, design notes, plots and recorded runs |
