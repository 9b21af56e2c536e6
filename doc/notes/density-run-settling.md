# Settling of the density simulation

## Failure

The first run of `python3 layout/rules.py density` stopped with "deg_p at
tt is still moving": the LNA half drew 2.283 mA at 8 us and 2.306 mA at the
end of a 10 us transient.

A later run, on a bias with enable and fast-start logic, passed the check
although the currents of its enable inverter changed sign from one time
point to the next (+9.69 uA and -9.69 uA in alternate points at tt).

## Cause

The run starts from a supply ramp, so the LNA gate island (52 kohm at each
gate) charges from zero. At 6 us the LNA current was still about 6 % short
of its final value.

The alternating currents were the ringing of ngspice's default trapezoidal
method on the stiff logic nodes. The check compared the last point with one
point at 8 us, and the two happened to have the same sign.

## Fix

The transient lasts 40 us with method=gear and reltol=1e-4, and every point
from 30 us on must agree with the last one within 0.2 % (or 0.1 uA). The
corners run two at a time on one thread each, and all eight take about
10 s with the present bias.
