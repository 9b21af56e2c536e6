# Headroom of the vcas mirror output

## Failure

With vlo_cm moved to the supply, the last device short of saturation was
xmp_cas, the mirror output that feeds the cascode replicas. Its Vds − Vdsat
read −29 mV at ss_hot, −50 mV at ss_cold and −75 mV at ss_bcs, from an
operating point of the schematic receiver with the LO held (a scratch deck
run by `signoff sim ... --schematic` at each corner, not committed). vcas
was 1.05 V at ss_cold on a 1.14 V supply, and the unit's Vdsat is about
0.15 V there.

## Cause

vcas is a cascode Vgs stacked on a CS Vgs, and both carry a threshold, so
it is highest where the supply is lowest, at the slow cold corners. The
Vdsat of a mirror unit is set by the overdrive of pgate, so no other width
or unit count on pgate lowers it.

Two repairs did not work.

- A cascode Vgs on a resistor drop (rppd carrying the unit current) has no
  threshold and gave xmp_cas at least 100 mV at every corner, but the LNA CS
  device then sat about 0.25 V below the Vds of its diode replica. At
  L = 0.13 um that cut the LNA current, and gm at ss_cold fell from 43.4 to
  33.0 mS.
- Lower replica densities alone move both ends of the window together. At a
  quarter of the LNA densities xmp_cas had 11 mV at ss_bcs while the LNA CS
  device was down to 80 mV at ff_hot_low.

## Fix

The cascode replicas run at a quarter of their LNA densities (xmr_cas four
fingers, xmr_casb eight), and xmp_cas is no mirror unit but a copy of its own
diode, xmp_cas_d, 64 um at L = 0.5 um fed by one core finger (xmn_cas_d). At
an eighth of the unit density its Vdsat is about 40 mV lower. The least
margins are now 56 mV (xmp_cas, ss_bcs), 74 mV (xmp_cas, ss_cold) and
84 mV (LNA CS, ff_hot_low). The LNA CS device sits below the Vds of its
replica, so xmr_lna has eight fingers instead of ten, which gives gm of at
least 43.6 mS at every corner and crossing.
