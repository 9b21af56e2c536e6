# Wake-up of the LO pins and the LNA gate island

## Failure

The first fast start shorted the 52 kohm gate bias resistors for 0.2 to
0.5 us after en rose. A copy of conv with en rising at 10 ns (schematic,
scratch deck, not committed) still read 34.4 dB at tt and 26.0 dB at
ss_cold after 1.6 us, against 37.9 and 33.6 dB after 5 us. The LNA gate
island was 14 mV (tt) and 21 mV (ss_cold) short of its final value at
1.6 us.

## Cause

With en low vlo_cm is pulled to vss, so the LO pins discharge, and after en
rises vlo_cm must charge the bench source's two 100 pF coupling caps. At one
RF finger through 11.5 kohm that took several microseconds (vlo_cm 0.57 V at
3 us at tt against 0.69 V settled). Until the pins are up, the quad holds
the RF pair near triode, and the mixer output DC moves. That step reaches
the LNA gate through the 3.16 pF IF branch capacitor and decays through the
52 kohm bias with about 1.5 us.

Two intermediate repairs fell short.

- NMOS switches across xrlo were off at ss_cold, where vlo_cm (0.75 V) is
  less than a threshold below the 1.14 V gate drive.
- Transmission gates across xrlo rectified the running LO. While fast was
  high the pins sat 27 mV (tt) and 87 mV (ss_cold) below vlo_cm, and they
  settled again through xrlo after fast fell.

vb_mix also settles late at ss_cold (about 0.8 us), because its 74 uA
charges both RF gate islands, about 18 pF each behind the trap of
diplexer_out.

## Fix

xrlo is 0.5 kohm, still ten times a 50 ohm source that forces a static LO
state, and the LO pins have no switches. vlo_cm hangs from vdd through a
0.67 kohm copy of the mixer load carrying 15 RF fingers (0.80 mA at tt),
whose gate comes from a diode of its own (xmr_lo on four mirror units), so
that vlo_cm rises with the core rather than with vb_mix. The RF gate
switches are 4 um.

The timer must hold fast high until vb_mix and the pins have settled, and
let it fall before the conv windows, since a closed switch shorts the LNA
gate at IF. At 9.6 pF fast ran to 1.43 us at ss_cold and spoiled the window
before the last (0.46 dB between the two), and at 6.4 pF it ended at 0.95 us
with the gate island still 0.6 mV short at 1.6 us. At 8.0 pF fast is high
for 0.47 us (ff_hot_low) to 1.20 us (ss_cold) on the extracted bias
(startup copy, three en pulses).

The table gives the conv copy with en rising at 10 ns on the extracted core,
at 1.6 us against a 5 us run of the same deck.

| Corner | Gain at 1.6 us | Gain at 5 us | Gate island at 1.5 to 1.6 us, from its 5 us value |
|---|---|---|---|
| tt | 40.547 dB | 40.558 dB | +0.08 mV (p), −0.20 mV (n) |
| ss_cold | 36.986 dB | 37.039 dB | −0.02 mV (p), −0.13 mV (n) |

In the 5 us runs themselves the island is within 0.1 mV of its last 100 ns
from 1.4 us on at both corners. The supply power of the tt run is 12.0 mW,
against 10.8 mW in the datasheet before these changes, of which about
1 mW is the vlo_cm load and 0.3 mW the larger LNA current.
