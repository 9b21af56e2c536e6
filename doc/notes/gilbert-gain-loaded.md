# Gilbert gain with its next stage

## Failure

The gilbert bench gave 14.8 dB at ss_cold with ideal current sources for
its bias, an ideal RF drive and the 400 ohm loads alone. Loaded by
if_return, as it is in the receiver, the cell has much less gain, and the
row's 12 dB is missed at every corner.

## Cause

At 100 MHz the first pole of if_return (3.2 pF at the mixer output) and the
second pole, which feeds the IF branch of diplexer_in and the LNA gate, are
in parallel with the loads. Held static, the cell is a plain gm R amplifier,
so the gain falls with the load impedance. The architecture's budget has the
same figure, +5.9 dB for the held quad loaded by if_return.

## Fix

The bench now runs the cell inside the receiver at the corner: the bias
cell, the mixer's loads, gate bias and decoupling, and if_return into
diplexer_in and the LNA gates. One static LO state is held through 50 ohm
per side, the RF gates are driven by currents into the mixer input nodes
(whose source impedance is diplexer_out's RF branch), and the gain is the
mixer output over the RF gates at 100 MHz. The table gives the figure with
the drawn gilbert extracted and the schematic bias cell of the power-down
design (signoff sim signoff/gilbert.toml gilbert --corner CORNER, crossings
through a copy of the configuration with the corner from
benches/crossings.toml).

| Corner | Gain |
|---|---|
| tt | 5.55 dB |
| ss_hot | 3.56 dB |
| ss_cold | 2.90 dB |
| ff_cold | 7.64 dB |
| ff_hot_low | 7.72 dB |
| ff_hot_high | 8.37 dB |
| ss_bcs | 6.20 dB |
| ff_wcs | 4.43 dB |

The row stays at 12 dB and fails. Reaching it loaded needs 3.6 to 9.1 dB
more gm R from the cell: twice the RF pair's gm (about twice its width and
current, 2.2 mW more at tt), or a return whose first pole presents a higher
impedance at 100 MHz, which costs 900 MHz rejection in the reflex loop.
Doubling the loads is not open, because the quad's headroom is already
set by their drop.
