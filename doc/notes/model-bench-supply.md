# Model bench conv at the wrong supply

## Failure

The model bench's own transistor conv gave 36.97 dB at ss_cold, while the
conv bench of the same corner gave 36.29 dB. The model's block runs were
right, so the gain error read 0.7 dB wrong at the slow and fast corners and
was right only at tt.

## Cause

benches/conv.sp sets `.param vdd=1.2`. The model bench puts the corner's
header first and the deck's body after it, so the deck's value replaced the
corner's 1.14 or 1.26 V. signoff's own deck runs do not have this problem.

## Fix

model/runs.py drops the deck's `.param vdd` line along with its title,
models and includes (tests/test_runs.py). The bench's transistor gains now
equal the conv bench's at every corner.
