# Drawing of the bias boost block

## Failure

The first drawing of the boost block and of the slow fall device failed
three checks:

- `signoff extract signoff/bias.toml bias` (in `make extracted`) found
  xmn_fast_b at W=1 L=0.13 in the layout against W=0.3 L=2 in the
  schematic.
- `signoff run signoff/bias.toml` found four DRC M1.b errors (Metal1 space
  0.18 um) on the gate bars of the two dummies of the mirror copies, at
  y = 25.345 um (x = 215.99, 277.19 and 279.61 um among them).
- `make rules` stopped with "xms_lna_fp has 4 fingers in the table and 5
  drawn". The 20 um and 10 um PMOS source switches had been drawn with
  4 um and 2.5 um fingers, so that they kept the height of the mirror row.

## Cause

The NOR slot of xmn_fast_b is 2.8 um wide and can't hold a 2 um gate
beside the timer reset, so the old 1 um finger had stayed in it. The
dummy gate bar ended at the outer gates, 0.04 um short of the Metal1
straps that tie the outer strips to the n-tap. rules.py divides the
current of a device among its fingers as the schematic counts them, and
refuses a device drawn with another count.

## Fix

xmn_fast_b stands alone left of the boost block, drawn as the en keeper
is, and fast and tim_b reach it on their Metal2 tracks. The dummy gate
bars run over every strip. The three switches are drawn with the
schematic's finger count and 5 um fingers. They start 0.7 um below the
mirror row, and the n-well and pSD are widened under them.

With these fixes `signoff run signoff/bias.toml` ends SIGNOFF PASS and
`make rules` gives the bias a least margin of 60 % (vb_mix, a 0.16 um
Metal1 strip, 0.40 mA/um at ff_hot_high). rules.py simulates the
operating point, where the boost is off, so it sees no boost current.
The strips of the two vlo_cm copy switches, which share about 0.25 mA per
strip while the boost lasts, are widened to 0.3 um of Metal1 for that
reason.
