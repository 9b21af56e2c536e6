# Supply-step response of the bias

## Failure

The first bias settling figure, the overshoot of the core current in
percent of its final change after a +5 % supply step with a 1 ns edge, read
68 to 186 % over the corners, far beyond any limit that would say the loop
is stable.

## Cause

The core current changes by only 1.6 % for the step. The fast edge couples
into the mirror gate (pgate) and moves the current at the edge itself, and
the current then decays to its final value in about 50 ns without ringing.
The extracted wiring capacitance makes the edge step larger.

## Fix

The row of signoff/bias.toml is the ringing of the response: how far the
current swings past its final value after its first excursion, in percent
of that excursion. For an underdamped loop this equals the usual overshoot
(62.2 % read on an RLC with a damping ratio of 0.15, against 62 %
expected). It reads 0.009 % or less at every corner. The bench still prints
the edge overshoot and the settling time to 1 %.
