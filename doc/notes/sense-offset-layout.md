# Offset of the drawn sense amplifier

The sense amplifier's latch and isolation are mirrored about the column centre, so its offset
without mismatch should stay near the schematic's. The senseamp_offset bench finds the offset
by bisecting a static split between BL and BLB (BLB at VDD, BL below it) to 0.2 mV, with SAE
rising at 0.5 ns.

## What went wrong

In the first extraction the bench gave 16.9 mV at ss_cold without mismatch, against -0.5 mV for
the schematic. With equal bitlines the latch put sn high, so BL had to sit 16.9 mV below BLB
before it flipped.

The cause was the SAE wiring. Both SAE poly bridges (of the isolation row and of the foot) were
contacted at the left side only, and SAE came down on one Metal3 line at x = -1.5 um. The
extraction gave 0.207 fF from SAE to sn and 0.096 fF to snb. SAE swings the full supply when the
latch starts, and the extra 0.11 fF on sn, against about 3 fF on each latch node, kicks sn up
by tens of millivolts at the moment the latch decides.

## Fix

The poly bridges now run across the whole cell and are contacted at both sides, and SAE comes
down on two Metal3 lines at x = -1.5 and 1.5 um. The extraction gives 0.223 fF from SAE to both
sn and snb, and the bench gives 4.6 mV at ss_cold without mismatch.

What is left comes from the cross-coupling slots. sn reaches its gate in the upper slot, near the
PMOS row and VDDP, and snb in the lower one, near the NMOS row and the tail (0.66 against
0.61 fF to VDDP, 0.11 against 0.17 fF to the tail). With mismatch, 30 seeds at ss_cold give a mean
of 4.1 mV and a sigma of 13.0 mV, so the mean plus 3 sigma is 43.2 mV against the limit of 73 mV.
