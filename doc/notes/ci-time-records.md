# Records for a fifteen-minute CI

## Failure

.ci/run took 20.2 minutes in a fresh clone of the power-down receiver,
against a target of 15 minutes. `signoff run signoff/nevrflx.toml` took
14.3 minutes for its rows and 2.9 minutes for its faults, and its rows were
CPU-bound at about 6850 CPU seconds on 8 cores.

## Cause

The extracted receiver costs about 175 CPU seconds for each microsecond of
transient at 10 ps steps. Almost all of it is device evaluation: about 100
PSP transistors, each evaluated 2.6 times for every time point. The steps
are set by the truncation error around the LO edges as much as by the
10 ps bound, so a coarser bound alone saves less than its ratio.

The figures below come from scratch copies of the decks of the CI run of
commit 8e2c4bb at tt (extracted drawn cells, one ngspice thread, CPU
seconds from the shell's time). 200 ns runs from the operating point were
used to compare solver settings.

| Setting | Time points in 200 ns | CPU seconds | Gain against 10 ps |
|---|---|---|---|
| 10 ps bound | 26216 | 41.7 | |
| 20 ps bound | 18950 | 35.4 | −0.034 dB |
| 20 ps bound, trtol=20 | 14954 | 23.8 | −0.037 dB |
| 20 ps bound, reltol=3e-4 | 14964 | 23.3 | −0.037 dB |
| 20 ps bound, maxord=3 | 18950 | 30.7 | −0.034 dB |
| 40 ps bound | 17215 | 29.1 | −0.136 dB |
| 10 ps bound, LO as a tanh of a sine | 22550 | 32.8 | +0.014 dB |

KLU gave the same time as the default solver (43.65 s against 43.60 s for
300 ns of conv), and 100 pF of LO coupling instead of 2 pF saved 8 %.

## Fix

The benches whose figures allow it now run with a 20 ps bound and
trtol=20, the LNA block run of the model bench starts from the operating
point, leak is shorter, and make test runs its jobs side by side. Each
change was compared at tt with the CI run of 8e2c4bb.

| Bench | Change | CPU seconds before | after | Figures |
|---|---|---|---|---|
| conv (0.9 us) | 20 ps, trtol=20 | 156 | 103 | gain 40.957 to 40.920 dB; supply 11.388 to 11.389 mW; fast 0.315 us and wake-up 0.490 us unchanged |
| idle (two receivers, 1.1 us) | trtol=20 (20 ps already) | 312 | 279 | largest line −83.90 to −83.76 dBV |
| leak, one sample | 0.5 us instead of 0.8 us, 20 ps, trtol=20 | about 150 | 55 | sample 1: LO at IF −116.00 to −116.04 dBV, at the mixer −68.21 to −68.25 dBV, at the antenna −96.54 to −96.58 dBm |
| model, LNA block | from the operating point, 0.4 us instead of 1 us, 20 ps, trtol=20 | 175 (1 us at 10 ps, estimated from conv) | 36 | IF output line +0.27 %, cross-modulation ratio −1.3 %, IF IM3 ratio −0.6 % |

The whole model bench at tt (`signoff sim signoff/nevrflx.toml model
--corner tt` under the shell's time) took 456 CPU seconds and 177 s of wall
time, against 647 CPU seconds before. It read a gain error of 0.080 dB
(0.118 dB in the CI run), IIP3 −24.47 dBm (−24.52 dBm) and an IIP3
difference from the transistors of 1.13 dB (1.08 dB).

leak runs at tt only, where the fast start ends about 0.31 us after en, so
the 0.4 to 0.5 us window starts 0.08 us after it. post.py refuses a record
whose fast start ends less than 50 ns before the window. At 0.5 us and
10 ps sample 1 read within 0.06 dB of the 0.8 us run, so the shorter record
and the coarser steps each move it by less than 0.1 dB.

The LNA block run holds the quad at rest, so the operating point is its
settled state. The run prints its supply current, and the model bench
refuses it below 5 mA, because a failed operating point would go on as a
transient from wherever it stopped.

signoff starts the benches in the order of the configuration, so idle and
the model bench, the longest jobs, now come first.

## Not adopted

- A start from the operating point for the receiver runs with the LO. The
  operating point holds the quad balanced, and its first LO edges move the
  mixer's output common mode, which couples through the return's 3.16 pF
  into the LNA gate islands. Within 10 ns the islands sit 6 mV below
  vb_lna, and they creep back with the 1.3 us of their resistors. With the
  LO at rest they stay within 0.3 mV. conv started this way read its gates
  4.6 mV low and 11.02 mW of supply at 0.3 to 0.4 us, against 11.43 mW
  settled, and the mixer block run read IM3 lines up to 3.7 times those of
  a run from en rising.
- The mixer block run at 20 ps. Its lower IM3 line rose 40 % and its
  intercept fell 0.4 dB, because those lines lie near −70 dBc, close to the
  numerical floor of the coarser steps. It stays at 10 ps for 1 us, as
  does the transistor two-tone.
- An LO made of a tanh of a sine, which sets no breakpoints. It saved 21 %
  but changes the bench LO's edges, on which every recorded figure rests.
