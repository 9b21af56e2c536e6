# Current density by length and at the landings

## Failure

`make rules` read strips, resistor heads and pin straps at about half of
their current or less. Both heads of xr_lo in bias carry 1.12 mA at
ff_hot_high, and the Metal1 along each head takes nearly all of it where
the via stack begins, which is 0.96 mA/um on 0.8 um by hand. The
measurement gave 0.47 mA/um there. The out and deg buses of lna_core
carry the whole current of a half along their length to the pin, but the
worst cross-section found on Metal3 was a 1.0 um column at 0.33 mA/um.

## Cause

layout/rules.py had two faults.

The current of a device terminal was shared equally among the grid cells
under its strip. The grid follows every drawn edge and cut, so the cells
under a via array are small and many, while the rest of a strip is cut
into 1 um pieces. Most of the current was therefore injected under the
vias where it leaves, and the strip beside them carried a fraction of it.

Each pin shape was held at one potential over its whole area. A pin drawn
over a whole bus took every column's current where that column met the
bus, so the bus itself carried almost none.

## Fix

A terminal's current is shared in proportion to the area of each grid
cell under its strip, which for a strip of even width is its length.

Each port's current leaves at its landing, a square as wide as the pin
shape at one end of its long side, where the outside wire is taken to
meet the pin. The wiring beyond the cells is not drawn, so every net with
a port is solved once for each end and judged at the worse. A square pin
is its own landing. The report names the landing with the scenario.

Four known-answer cases were added to tests/test_rules.py. They are listed
in the table below.

| Case                                        | Known answer                                        |
|---------------------------------------------|-----------------------------------------------------|
| 20 um drain strip, two Via1 cuts at its top | y/20 of 1 mA at every cut at height y               |
| 0.4 um wire 20 um long, vias at its far end | 1 mA at every cut along it                          |
| drain strip between two fingers             | both fingers' current, 0.5 mA in each source strip  |
| pin over a 20 um strap, device at one end   | 1 mA along the strap, in both mirror images         |

Three single-line changes to rules.py were tried on a copy (an equal
share per grid cell, one finger for every strip, the whole pin as its
landing), and each fails one of these cases.

## Figures

The figures below come from `make rules` before and after the fix. The
currents are simulated by rules.py on the schematic of the receiver at
every corner and crossing, and the metal is that of the drawn cells. All
are at ff_hot_high with an LO pin held high.

| Cell     | Worst cross-section                | Before        | After         |
|----------|------------------------------------|---------------|---------------|
| bias     | nlo, Metal1 along the xr_lo head   | 0.47 mA/um    | 0.96 mA/um    |
| lna_core | out_n, Metal3                      | 0.33 mA/um    | 1.21 mA/um    |
| gilbert  | cs_n, Metal1 strip of an RF device | 0.38 mA/um    | 0.75 mA/um    |

The least margin of each cell to the kit's limits is given in the next
table.

| Cell     | Before                | After                                            |
|----------|-----------------------|--------------------------------------------------|
| lna_core | 84 % (out_n, Metal3)  | 40 % (out_p, Metal3, 3.0 um bus, 3.62 mA)        |
| gilbert  | 54 % (if_n, Metal3)   | 25 % (cs_n, Metal1, 0.16 um strip, 0.121 mA)     |
| bias     | 23 % (vss, Metal2)    | 4 % (vlo_cm and nlo, Metal1, 0.8 um, 0.769 mA)   |

No wire or cut of lna_core or gilbert is over the limit, and every
junction of both has two cuts or more, so neither drawing was changed.
The xr_lo heads of bias pass with 4 % to spare at ff_hot_high.
