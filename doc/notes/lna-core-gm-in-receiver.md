# LNA half transconductance in the receiver

## Failure

The lna_core bench gave 52.4 mS at ss_cold with each half forced to 2.5 mA
by an ideal gate source and the cascode gate held at 0.95 V. In the
receiver the bias cell gives each half 1.62 mA at ss_cold, where the
device's own gm is 40.8 mS, below the row's 42 mS, so the row passed at a
current that the receiver never gives.

## Cause

The bench set its own operating point instead of taking the bias cell's,
and it loaded the core with ideal sources in place of its coils, gate bias
and diplexer_out.

## Fix

The bench now takes the half inside the receiver at the corner, with the
bias cell, the degeneration coils, the gate bias and diplexer_out, driven
from the antenna source through the balun with the LO silent. The figure is
the source coil's current over Vgs in an .ac at 10 MHz, where the device's
capacitive currents are below 0.2 % of gm. Like the old DC sweep through the
cascode, this is the transconductance of the half: the CS device's gds works
against the cascode's gm, so it reads about 7 % below the device's own value
(40.56 mS against 43.57 mS from the PSP operating point at ss_cold, on the
schematic with the bias cell of the power-down design; signoff sim
signoff/lna_core.toml lna_core --corner ss_cold --schematic, and a scratch
copy of the deck printing the device's gm).

With that bias (extracted lna_core, signoff sim signoff/lna_core.toml
lna_core --corner CORNER) the half misses 42 mS at ss_cold (40.56 mS at
1.78 mA) and at the crossing ff_wcs (40.37 mS at 1.96 mA), and has 43.7 to
51.6 mS at the other corners and crossings. The LNA replica current sets
the figure.
The replica was then raised from 25 to 27 mirror units (note LNA half
transconductance, three attempts), which gives 42.41 mS at ss_cold and
42.22 mS at ff_wcs.
