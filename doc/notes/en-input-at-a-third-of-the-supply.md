# Power-down current with en at 0.3 vdd

## Failure

The startup bench now holds en at 0.3 vdd during its second low interval
and at 0.7 vdd during its last high interval. At ff_hot_high the supply
current in the 0.3 vdd interval is 11.24 uA, against 10 uA for
powerdown_current, while the two intervals with en at vss read 5.24 uA.
The restart current at 0.7 vdd is within 0.07 % at every corner and
crossing.

The table gives the power-down current with en at vss and at 0.3 vdd,
from `signoff sim signoff/nevrflx.toml startup --corner CORNER
--schematic` at the four corners and from a copy of the configuration
with the crossing added, as make crossings makes it, at the crossings.
All runs are on the schematic, with the bias timer at 2 x 1.5 pF in a
local copy, which does not take part while en is low.

| Corner | en at vss | en at 0.3 vdd |
|---|---|---|
| tt | 166 nA | 658 nA |
| ss_hot | 451 nA | 641 nA |
| ss_cold | 14 nA | 21 nA |
| ff_cold | 78 nA | 1538 nA |
| ff_hot_high | 5243 nA | 11242 nA |
| ff_hot_low | 5036 nA | 8259 nA |
| ss_bcs | 8 nA | 15 nA |
| ff_wcs | 85 nA | 1546 nA |

## Cause

The runs did not probe the current by device. At 0.36 to 0.38 V both
devices of the first enable inverter (xmn_en_a and xmp_en_a) can conduct
on the fast process, so the inverter's crowbar current is the likely
path. At 85 C it comes on top of the 5.2 uA that the receiver draws with
en at vss.

## Fix

Open. The enable input of the bias cell must draw less at an intermediate
level, for example through a stacked input device or a weak pull-down.
The four locked corners meet both power-down rows, so CI passes, and the
failure shows only at the ff_hot_high crossing.
