# Repeated time points in the bench records

## Failure

After the wire loads moved out of the drawn leaves, post.py refused the
conv record at tt with "time does not rise monotonically".

## Cause

At an LO edge ngspice cut its step to about 1e-16 s, and wrdata with
numdgt=7 printed two neighbouring time points as the same number. post.py
refuses such a record on purpose.

## Fix

conv, idle and leak print with numdgt=12. The check in post.py is kept.
