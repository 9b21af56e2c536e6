# Settling of the density simulation

## Failure

The first run of `python3 layout/rules.py density` stopped with "deg_p at
tt is still moving": the LNA half drew 2.283 mA at 8 us and 2.306 mA at the
end of a 10 us transient.

## Cause

The run starts from a supply ramp, so the LNA gate island (52 kohm at each
gate) charges from zero. At 6 us the LNA current was still about 6 % short
of its final value.

## Fix

The transient lasts 40 us, and every current at its end must agree with its
value at 30 us within 0.2 %. The DC run is cheap, so all eight corners still
take about 20 s.
