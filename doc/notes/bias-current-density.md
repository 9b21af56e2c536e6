# Current density of the power-down bias

## Failure

The first CI run on the power-down bias stopped at ``make rules``: the
current-density measurement found 2.79 mA/um on a 0.16 um Metal1 strip of
vdd and 1.12 mA/um on the 0.3 um Metal1 of both heads of xr_lo, at
ff_hot_high, against the kit's 1 mA/um on Metal1.

## Cause

The vlo_cm load carries about 1.1 mA at ff_hot_high. Its supply reached the
tap bar, which feeds the load's switch, through the centre strip of the
left dummy, because the Metal4 rail from the pin met the tap bar only at
the switch. The via stacks on the resistor heads took only their upper
part, so the contacts below reached them through the PCell's 0.3 um head
metal.

## Fix

A via stack from the Metal4 rail to the tap bar at the pin, the left
dummy's centre strip widened to 0.8 um over the whole row, and 0.8 um of
Metal1 along both xr_lo heads. The least margin of bias is then 23 % (vss
on Metal2), and DRC and LVS still pass.
