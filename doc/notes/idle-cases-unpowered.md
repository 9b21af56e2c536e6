# Idle cases left without a supply

## Failure

The first idle bench with four receivers (balun tap terminated and open,
each kicked and quiet) printed a largest idle line of -128.9 dBV at tt, and
the LO lines at the IF pins were near -168 dBV, far below the leak bench's.
The LNA gates sat at 7 uV.

## Cause

Each case is a subcircuit without ports, and its receiver was tied to vdd,
which is not a global node. Inside each case vdd was a net of its own, so
the supply source at the top of the deck fed nothing and every receiver was
off. An unpowered receiver is silent, so the row passed.

## Fix

Each case carries its own supply source, as the loop bench's cases do. The
deck also records the quiet terminated case's supply current, and post.py
refuses an idle record whose supply current over the last window is below
5 mA, since a receiver that is not running proves nothing about
oscillation. A known-answer test holds both a record at 2 uA and one at
2.5 mA to a failure.
