# Start-up bench run time

## Failure

The first startup bench took 12 minutes at tt for a 70 us transient, more
than the whole of CI can spend on it at four corners.

## Cause

It silenced the LO with the AC-coupled pulse source at zero amplitude. A
pulse source sets a breakpoint at every edge, so ngspice took a step at
every 100 ps edge of the 800 MHz LO for 70 us: 172,000 time points in the
first 10 us.

## Fix

The startup bench holds the LO in a static state with the floating DC source
of the loop bench (lo_static), which has no breakpoints. The run takes 6 s at
tt and gives the same settled supply current within 0.3 mA.
