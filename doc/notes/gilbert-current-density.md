# Gilbert wiring over the kit's current density

## Failure

`python3 layout/rules.py density` on the first drawing of gilbert found two
paths over the average DC current density of the kit's technology LEF. The
figures below are from that run at ff_hot_high with the LO held, at the
currents of the top's schematic.

| Path                               | Width    | Current  | Density      | Limit    |
|------------------------------------|----------|----------|--------------|----------|
| IF strap into the if_p pin, Metal3 | 0.50 um  | 1.47 mA  | 2.94 mA/um   | 2 mA/um  |
| tie ring to the vss pin, Metal1    | 0.84 um  | 1.92 mA  | 2.29 mA/um   | 1 mA/um  |

The gate tracks also met their gates and the LO and RF verticals in single
Via1 and Via2 cuts.

## Cause

The straps were sized to the gap between the quad columns. With the LO
held, one IF net carries a whole RF device's current, and the strap that
holds the pin carries all of it. The vss pin sat on the tie ring, so the
RF pair's source current ran from both ends of its tracks through the
ring's Metal1 to the pin.

## Fix

The straps and shields are widened and the vss current leaves on Metal4.
The RF rows' vss tracks go up through Via2 and Via3 onto a Metal4 riser over
each shield, and a Metal4 bus along the bottom edge joins the risers and
holds the vss pin. The widths are given in the table below.

| Item                  | Before   | After    |
|-----------------------|----------|----------|
| IF straps             | 0.50 um  | 1.30 um  |
| cs straps             | 0.50 um  | 1.00 um  |
| vss shields           | 0.50 um  | 1.00 um  |
| LO and RF verticals   | 0.60 um  | 0.80 um  |
| gate pads on a track  | 0.29 um  | 0.74 um  |
| vss pin               | Metal1, 0.8 um | Metal4 bus, 2.5 um |

The least margin of the new drawing is 43 % (if_n Metal3, 1.13 mA/um at
1.47 mA), and every junction has two cuts or more, from `make rules`. A gate
pad of 0.72 um still gave one cut at some places, because the cut count is
the floor of a difference of coordinates (0.82/0.41 comes out just under 2),
so the pads are 0.74 um. The quad stays common-centroid, and its dummies
and ties are unchanged. The gilbert_gain row at tt is 13.53 dB before and
after (`signoff sim signoff/gilbert.toml gilbert --corner tt`, extracted).
