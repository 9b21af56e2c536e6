# Common-mode reflex loop margin, centre tap open

## Failure

The common-mode loop case with the balun centre tap open had the least
margin of the design, 12.39 dB at ss_hot (loop bench, schematic), against
the 10 dB limit. Fast process, high temperature and the extracted
capacitance all lower it. Differential cases had 26.8 dB.

## Cause

With the tap open the antenna common mode floats, and the IF branch of
diplexer_in resonates with the gate capacitance near 200 MHz. The loop gain
rises from -32 dB at 100 MHz to -12.4 dB at 250 MHz, a peak with little
damping.

## Attempts

Each was run on the common-mode open-tap case alone at ss_hot, schematic.

| Change | Margin | Cost |
|---|---|---|
| none | 12.39 dB | |
| shared degeneration coil 30 nH | 14.22 dB | 10 mV more DC drop at the LNA sources |
| shared degeneration coil 47 nH | 15.67 dB | 20 mV more drop, bias to be redrawn |
| if_return second-pole capacitors to a shared node, 100 ohm to vss | 12.64 dB | |
| the same on the first-pole capacitors | 11.21 dB | |
| 0.5 pF from each gate to a shared node, 300 ohm to vss | 17.78 dB | gate capacitance, match to be retuned |
| 1 pF from each IF branch mid node, 300 ohm | 15.45 dB | IF branch detuned |
| 1 pF from each antenna pin to a shared node, 100 ohm to vss | 20.51 dB | S11 -13.8 dB and NF +0.12 dB at tt |
| 0.5 pF from each antenna pin, 200 ohm | 17.62 dB | see below |

## Fix

diplexer_in terminates the antenna common mode with 0.5 pF from each pin to
a shared node and 199 ohm of rppd from it to vss. The split capacitor is a
virtual ground for the differential signal, so the resistor sees common mode
only. The shunt capacitance moves the input match, and the gate coil was
retuned on the extracted core to 26 nH (s11-extracted-gate.md).

On the extracted core at ss_hot the open-tap margin is 16.1 dB with the
termination and 9.1 dB without it (scratch runs of the loop deck, gate coil
20 nH). A 15 nH common-mode coil with 20 pF across it, tuned near the peak,
added 3.6 dB more but made a new resonance that oscillated with 35 pF, so it
was not used.

| Figure | First circuit, schematic | Now, extracted |
|---|---|---|
| loop margin, worst case and corner | 12.4 dB, ss_hot | 15.7 dB, ff_cold |
| loop margin at the crossings | not run | 14.5 dB, ff_hot_low |
| lna_nf, tt and worst | 1.75 and 1.99 dB | 1.81 and 2.08 dB |
| s11, worst in band | -21.9 dB | -11.4 dB |
| conv_gain, tt and worst | 38.2 and 33.8 dB | 40.7 and 36.3 dB |

The first column is CI's signoff run of the first circuit, the second CI's
signoff run and the crossings run of this one. The noise figure rose by
0.06 to 0.09 dB, of which the termination alone accounts for about 0.05 dB
at equal S11 (scratch sweep of the nf and s11 decks on the extracted core).
