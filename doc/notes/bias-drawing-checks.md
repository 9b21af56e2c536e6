# Drawing of the bias switch and timer block

## Failure

The first drawing with power-down and the timer failed three checks of
`signoff run signoff/bias.toml`:

- LVS counted one PMOS more on pgate than the schematic. A four-unit spare
  kept the mirror row's pitch where the vlo_cm unit had been, with its gate
  on pgate and drain and source on vdd, and the match does not drop such a
  device.
- DRC pSD.b (0.31 um) between the two 64 um PMOS of the vcas source and
  between the second of them and the vlo_cm supply switch, 0.6 um apart.
- DRC MIM.g, once the timer capacitor grew to 9.6 pF in one 110 x 58 um
  cmim, above the kit's 5625 um2 for one device.

## Cause

The PCells draw their own pSD, which does not merge across a 0.6 um gap.
The spare is a real device to the match, because only devices with every
terminal on one net are dropped.

## Fix

The four units drive xmr_lo, the diode of the vlo_cm sink, so the row has
no spare. One pSD rectangle covers the two vcas PMOS and the supply
switch. The timer is two 58 x 55 um capacitors in parallel.

Every via stack of the cell now holds two cuts or more. A stack on a
Metal2 track (0.4 um) grows along the track to 0.72 um, and one on a gate
bar (0.29 um) grows across it to 0.72 um.
