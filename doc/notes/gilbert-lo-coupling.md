# LO coupling to the IF outputs in the drawn quad

## Failure

In the first drawing of gilbert, the extracted coupling from lo_p was
2.31 fF to if_p but 1.31 fF to if_n, so the LO would leak to the IF
differentially.

## Cause

The inner LO track ran beside an IF track, and each LO vertical passed the
nearest IF strap. A 0.16 fF path also joined lo_p to rf_n between the outer
quad and RF tracks.

## Fix

The source tracks face the gate side with a vss Metal2 track between them
and the LO tracks, both LO tracks run the full width so that each crosses
the same straps, vss Metal3 shields run beside the LO and RF verticals, and
the horizontal tie bars carry Metal2. The extracted coupling is now 1.135 fF
from lo_p to each IF output and 1.170 fF from lo_n to each (signoff extract
of gilbert).
