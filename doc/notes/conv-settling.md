# Down-conversion tone still settling

## Failure

The conv bench measured the IF tone in 300 to 400 ns of a 400 ns run. At tt
the gain of that window was 38.27 dB against 38.19 dB for the window before
it, and it kept rising. A run to 1.2 us at tt gave 38.10, 38.26, 38.45 and
38.59 dB in the windows that start at 100, 300, 600 and 900 ns (scratch runs
of the conv deck, schematic, before the common-mode termination).

## Cause

When the LO starts, the mixer's output common mode falls by about 70 mV,
because the RF pair draws more current while the quad switches than in the
balanced or static state of the operating point. The step reaches the LNA
gates through the IF branch of diplexer_in, and the gate island (the 19.8 pF
DC block, the 3.16 pF IF branch capacitor and the gate) recovers through its
52 kohm bias with about 1.3 us. The LNA current, and so the gain of both
passes, follows the gate.

## Attempts

| Change | Gain, last two windows | Kept |
|---|---|---|
| none (400 ns, 5 ps) | 38.19, 38.27 dB | |
| LO coupling 10 pF in place of 100 pF | 38.19, 38.27 dB | no |
| LO pulse starting mid-edge, so that the operating point has the quad balanced | 38.19, 38.27 dB | yes, harmless |
| gate bias of 10 kohm at the trap node in place of 52 kohm at the gate | 38.41, 38.54 dB | no |
| run of 1.6 us at 10 ps steps | 38.70, 38.73 dB | yes |

A smaller bias resistor at the gate costs noise figure. One at the trap node
moved the gate faster, but the last two windows still differed by 0.13 dB.

## Fix

The conv bench runs for 1.6 us with a 10 ps step limit and measures the last
100 ns, and post.py prints the gain of the window before it (gain_prev_db)
and the difference (settling_db). At tt the two windows agree within
0.028 dB (signoff sim conv, tt, schematic), and the run takes 2 minutes, as
the 400 ns run at 5 ps did. The supply power is read over the same window.
