# Fast start within half a microsecond

## Failure

fast must fall within 0.5 us of en rising, with the gate islands settled
well enough that the conversion gain 0.9 us after en agrees within 0.1 dB
with a 5 us run. Two attempts on the schematic fell short, and the cell
keeps the 8.0 pF timer, whose fast falls between 0.48 and 1.21 us (table
in Bias power-down, enable input and vlo_cm, section 2).

Both attempts were run on a scratch deck of the receiver with the LO
source at amp=0 and en rising at 10 ns (`signoff sim` of a copy of the
configuration with the crossings, `--schematic`, not kept). The table gives
each island at the instant fast falls, less its value at 4 us.

| Attempt | Corner | fast falls | LNA gate | RF gate | vcas |
|---|---|---|---|---|---|
| Timer at 3.2 pF | tt | 0.33 us | +3.2 mV | −25 mV | −116 mV |
| Timer at 3.2 pF | ss_cold | 0.50 us | −1.7 mV | −47 mV | −267 mV |
| Core boost, cas switch, 3.2 pF | tt | 0.15 us | +26 mV | −5 mV | −225 mV |
| Core boost, cas switch, 3.2 pF | ss_cold | 0.23 us | −8.0 mV | −55 mV | −308 mV |

The first attempt still had the bench's earlier 100 pF LO coupling, which
left vlo_cm about 0.5 V short as well. The boost shorted half of xr_core
while the timer was below a skewed inverter, which raised every mirror
output about three times, and a fourth switch closed xr_cas of the LNA
while fast was high. At tt the boost ended
after fast had fallen, so the LNA gate was left 26 mV high.

## Cause

The islands are charged by the mirror outputs that bias them, so their
rise is slew-limited. At ss_cold a unit carries about 3.1 uA, and the
islands need about 26 pC (LNA gates, two of about 25 pF at 0.52 V), 20 pC
(RF gates, two of about 18 pF at 0.56 V) and 11 pC (vcas and the cascode
gates, about 11 pF at 0.96 V) against 84, 47 and 12 uA. vcas is fed by one
core finger, so it is still 3.5 mV short when fast falls at 1.21 us at
ss_cold. The timer is charged by a mirror unit as well, so a
boost of the core shortens the count by the same factor as the charge time
of the islands, and no point of the count is left for the islands to come
back from the boosted replica voltages with the switches still closed.

## Fix

Not found yet. A fast start within 0.5 us needs a charge current for the
islands that does not speed up the count. One way is a two-phase count: a
boost of the core while a second capacitor, about as many times the timer
as the boost raises the current, is switched onto the timer, then a settle
phase of about 0.1 us with the switches still closed and the mirrors at
their own current. It also needs a vcas source several times stronger while
fast is high and a switch across xr_cas of the LNA. None of this was
simulated as a whole, and the timer stays at 8.0 pF.
