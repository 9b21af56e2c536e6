# Fast start within half a microsecond

## Failure

fast must fall within 0.5 us of en rising, with the gate islands settled
well enough that the conversion gain 0.9 us after en agrees within 0.1 dB
with a 5 us run. Three attempts on the schematic fell short, and the cell
keeps the 8.0 pF timer, whose fast falls between 0.48 and 1.21 us (table
in Bias power-down, enable input and vlo_cm, section 2). With that timer
conv reads 40.94 dB at 0.9 us against 41.11 dB at 5 us at tt, and
34.73 dB against 37.55 dB at ss_cold (`signoff sim signoff/nevrflx.toml
conv --corner CORNER --at tstop=900n`, and `tstop=5u`, extracted bias).

The attempts were run on a scratch deck of the receiver with the LO source
at amp=0 and en rising at 10 ns (`signoff sim` of a copy of the
configuration with the crossings, `--schematic`, not kept). The table gives
each island at the instant fast falls, less its value at 4 us.

| Attempt | Corner | fast falls | LNA gate | RF gate | vcas |
|---|---|---|---|---|---|
| Timer at 3.2 pF | tt | 0.33 us | +3.2 mV | −25 mV | −116 mV |
| Timer at 3.2 pF | ss_cold | 0.50 us | −1.7 mV | −47 mV | −267 mV |
| Core boost, cas switch, 3.2 pF | tt | 0.15 us | +26 mV | −5 mV | −225 mV |
| Core boost, cas switch, 3.2 pF | ss_cold | 0.23 us | −8.0 mV | −55 mV | −308 mV |
| Two-phase count | tt | 0.40 us | +44 mV | +64 mV | +51 mV |
| Two-phase count | ss_cold | 0.61 us | +21 mV | +37 mV | +6.0 mV |

The first attempt still had the bench's earlier 100 pF LO coupling, which
left vlo_cm about 0.5 V short as well. The second shorted half of xr_core
while the timer was below a skewed inverter, which raised every mirror
output about three times, and a fourth switch closed xr_cas of the LNA
while fast was high. At tt its boost ended after fast had fallen, so the
LNA gate was left 26 mV high. The third kept the boost and the cas switch,
and switched a 7.7 pF capacitor onto a 3.1 pF timer while the boost
lasted, so that the count ran at its own rate. Its boost ended only at
about 0.4 V on the timer, too close to the threshold of fast, so fast fell
with the islands still above their values. The boosted vlo_cm sink also
held vlo_cm about 0.3 V low for the whole boost.

## Cause

The islands are charged by the mirror outputs that bias them, so their
rise is slew-limited. At ss_cold a unit carries about 3.1 uA, and the
islands need about 26 pC (LNA gates, two of about 25 pF at 0.52 V), 20 pC
(RF gates, two of about 18 pF at 0.56 V) and 11 pC (vcas and the cascode
gates, about 11 pF at 0.96 V) against 84, 47 and 12 uA. vcas is fed by one
core finger, so it is still 3.5 mV short when fast falls at 1.21 us at
ss_cold. The timer is charged by a mirror unit as well, so a boost of the
core shortens the count by the same factor as the charge time of the
islands, and no part of the count is left for the islands to come back
from the boosted replica voltages with the switches still closed.

## Fix

Not found yet. A fast start within 0.5 us needs a charge current for the
islands that does not speed up the count, such as the two-phase count of
the third attempt. That attempt shows that the boost must end well below
the threshold of fast (a skewed inverter near 0.25 V), must leave the
vlo_cm sink at its own current, and must raise the replicas by about two
times rather than three, so that their overshoot stays small. A switch
across xr_cas of the LNA is needed as well. The timer stays at 8.0 pF
until such a count meets the 0.1 dB check at tt and ss_cold.
