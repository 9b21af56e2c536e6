# Fast start within half a microsecond

## Failure

fast must fall within 0.5 us of en rising, and the conversion gain of a
0.9 us conv record must then agree within 0.1 dB with a 5 us record
(make settle). With the 8.0 pF timer of the power-down design, fast fell
between 0.48 and 1.21 us, and a shorter timer alone left the islands far
from their values: conv read 34.73 dB at 0.9 us against 37.55 dB at 5 us
at ss_cold (`signoff sim signoff/nevrflx.toml conv --corner ss_cold --at
tstop=900n`, and `tstop=5u`, extracted bias, 8.0 pF).

## Cause

The islands are charged by the replicas that bias them, so their rise is
slew-limited. At ss_cold a mirror unit carries about 3.1 uA, and the
islands need about 26 pC (LNA gates), 20 pC (RF gates) and 11 pC (vcas
and the cascode gates) against 84, 47 and 12 uA. The timer is charged by a
unit as well, so boosting the core shortens the count by the same factor.

## Attempts

Every attempt was run on the receiver's schematic with a scratch deck
that prints each island around the fall of fast, and with conv at 0.9 us
and 5 us (`signoff sim signoff/nevrflx.toml conv --corner CORNER
--schematic --at tstop=900n`, and `tstop=5u`). The table gives the gain
at 0.9 us less the gain at 5 us.

| Attempt | Change | tt | ss_cold | Kept |
|---|---|---|---|---|
| 1 | timer at 3.2 pF alone, LO at 100 pF | −2.7 dB | −7.1 dB | no |
| 2 | core boosted while the timer is below a skewed inverter | not run | not run | no, the LNA gate was left 26 mV high at tt |
| 3 | copies of the vb_lna, vb_mix, vcas and vlo_cm replicas switched in until the timer passes 0.3 vdd, timer 2 x 1.45 pF, xr_cas 2.6 kohm, LNA switches 4 um, RF switches 12 um | −0.12 dB | −1.14 dB | yes |
| 4 | attempt 3 with LNA switches 16 um, RF switches 24 um, and a slow fall of fast | −0.10 dB (32 um switches) | −0.17 dB (−0.19 dB with 32 um) | yes |
| 5 | attempt 4 with each switch closing on a tap 1 kohm from its gate | −1.06 dB | −1.95 dB | no |

Attempt 1 is the 3.0 pF copy of the benches and the 3.2 pF copy of the
cell, with the 100 pF LO coupling of that time. In attempt 5 the 5 us
reference is that of attempt 4.

With the copies the islands reach their replicas before fast falls, and
vb_lna, vb_mix and vlo_cm are within 2 mV of their final values. What is
left is an offset of about 0.8 mV between the LNA gate island and vb_lna
while the switch is closed, which then creeps out through 52 kohm with
1.3 us. It is the same with the LO silent and with a switch of twice the
width, so it is neither the rectified LO ripple nor the switch resistance.
Its cause was not found. Each 0.1 mV of the LNA gate is about 0.02 dB of
conversion gain.

A later scratch run points at a coupling path. Started from the
operating point with the LO running from the first step, the receiver's
LNA gate islands fall 6 mV below vb_lna within 10 ns, and they stay within
0.3 mV with the LO at rest (doc/notes/ci-time-records.md). The first LO
edges move the mixer's output common mode, which reaches the islands
through the return's 3.16 pF. A common mode that still moves while the
switches are closed would pass its current through them, and one that
moves after fast falls would shift the islands. This was not measured
during the fast start.

## Fix

Attempt 4 is the design. fast falls by 0.45 us at ss_cold (table in the
drawn cell's note), the rows hold, and make settle agrees within 0.1 dB at
tt but misses by about 0.1 dB at ss_cold. That figure stays in
signoff/pending with the three attempts above.

The miss remains on the design with the RF branch and the image notch.
make settle's two runs at ss_cold on commit e4c32ab read 30.30 dB at
0.9 us against 30.67 dB at 5 us, with both LNA gates 1.4 and 1.6 mV low
(extracted, 20 ps steps). tt was not run again.
