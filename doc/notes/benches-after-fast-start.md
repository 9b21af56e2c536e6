# Bench windows after the fast start

## Failure

With en rising at 10 ns, the first conv runs on the power-down bias were
not settled. On the first version, conv read 34.42 dB at tt with the window
before it 0.26 dB lower, and 26.03 dB at ss_cold, 0.63 dB from the window
before it (schematic, signoff sim signoff/nevrflx.toml conv --corner CORNER
--schematic). On a later version, whose fast start ran longer, ss_cold read
37.02 dB against 36.55 dB in the window before it, and the conv bench printed
no wake_us (extracted bias).

## Cause

In the first version vlo_cm charged the LO source's two 100 pF coupling
capacitors through about 11.4 kohm, a time constant near 2.3 us, and the
mixer output and the gain followed it. In the later one the fast start held
its switches on the gates until about 1.4 us at ss_cold, and the gain rises
by about 1 dB when they open. Both were mended in the bias cell. The benches
had been timed for the fast start of the architecture, so their windows
must follow the cell's actual fast start.

## Fix

The fall of fast through 0.6 V was measured on the bias alone (a scratch
deck of the cell's schematic with en_source and 60 fF on fast, not kept),
and the run lengths were set after the longest. The first table gives the
fall time after en rises at 10 ns, with the 8.0 pF timer.

| Corner | fast falls |
|---|---|
| tt | 0.76 us |
| ss_hot | 0.78 us |
| ss_cold | 1.18 us |
| ff_cold | 0.70 us |
| ff_hot_low | 0.46 us |
| ff_hot_high | 0.48 us |
| ss_bcs | 0.76 us |
| ff_wcs | 1.09 us |

The second table gives the first instant that a figure of each bench uses.

| Bench | Run | First window used |
|---|---|---|
| conv, tone | 1.6 us | 1.4 us |
| idle | kick at 1.3 us, 1.7 us | 1.6 us |
| leak (tt only) | 1.2 us | 1.1 us |
| model block decks lna, mixer | 1.7 us | 1.5 us |
| model transistor two-tone (tt only) | 1.7 us | 1.5 us |

conv and tone print gate_drift_mv, the move of either LNA gate from the
start of the window before the last to the end of the run, and idle prints
it over its last window, so every run shows that the gate islands have
settled. make settle compares conv with a run to 5 us at tt and ss_cold.

make settle (extracted bias with the 6.4 pF timer, whose fast falls by
0.98 us at ss_cold) holds tt within 0.012 dB of the last window
of a 5 us run, but not ss_cold. There conv reads 36.85 dB at 1.6 us against
37.02 dB at 5 us, and the LNA gates are 0.55 and 0.59 mV short, because the
gate islands creep up through their 52 kohm bias after fast falls (513.09,
513.37 and 513.63 mV at 1.6, 3.0 and 5.0 us). gate_drift_mv reads only
0.012 mV over the last two windows, since a tail of about 1.5 us moves
little in 200 ns. The ss_cold case stays open: the gate island must come
out of the fast start closer to its final value, and make settle fails
until it does.
