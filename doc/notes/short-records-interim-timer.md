# Short records on a shortened timer alone

## Failure

conv, tone and leak now read their windows from 0.7 us, and idle reads the
100 ns before its kick at 0.7 us, for a fast start that ends within 0.5 us
of en with the gate islands settled. Until that bias exists, the records
were run on the schematic with the two timer capacitors of the bias at
1.5 pF each (w=l=31.6u) in a local copy, with no other change to the cell.
The conv figures of 0.9 us were then far from those of a 5 us run of the
same deck.

| Figure | tt, 0.9 us | tt, 5 us | ss_cold, 0.9 us | ss_cold, 5 us |
|---|---|---|---|---|
| gain_db | 36.13 dB | 38.79 dB | 27.94 dB | 35.03 dB |
| gain_prev_db | 35.80 dB | | 26.15 dB | |
| supply_mw | 10.98 mW | 12.27 mW | 6.32 mW | 8.01 mW |
| gate_p_v | 439.6 mV | 451.6 mV | 502.2 mV | 514.8 mV |

The runs were `signoff sim signoff/nevrflx.toml conv --corner CORNER
--schematic` and the same with `--at tstop=5u`, compared by
measure/settle.py as make settle compares them. No wake_us was printed at
0.9 us, because the last two windows differ by 0.33 dB (tt) and 1.79 dB
(ss_cold). The 5 us runs give wake_us of 2.09 us (tt) and 3.09 us
(ss_cold).

## Cause

With 3.0 pF the timer lets fast fall at 0.30 us at tt and 0.46 us at
ss_cold (the fast record of `signoff sim signoff/nevrflx.toml idle
--corner CORNER --schematic`), while the receiver is still far from its
operating point. The supply current of the terminated idle case is
8.10 mA at 0.4 us and 9.26 mA at 1.1 us at tt, and 5.81 mA over the last
window at ss_cold, against 10.30 and 7.19 mA settled in the startup
bench. After fast falls the LNA
gate island recovers through its 52 kohm bias, and the gate at tt moves
from 439.6 mV at 0.9 us to 442.3, 448.6 and 451.5 mV at 1.6, 3.0 and
4.9 us. A shorter timer alone shortens the fast start without settling
what it was there to settle.

## Fix

None in the benches. The records stay timed for a fast start that ends
within 0.5 us, and the bias now provides one in which copies of each
replica charge the islands before fast falls (note Fast start within half
a microsecond, which also gives what make settle still finds at ss_cold).
