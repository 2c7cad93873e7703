# Replica bitline timing

We expected the data bitline to split by about 120 mV in 0.8 ns at ss_cold. In the schematic the
bitline carries only about 15 fF by our estimate (10 fF of wire, 16 access drains, precharge and
sense amplifier), and in the timer bench at ss_cold it fell by nearly 1 V within 0.4 ns of the
wordline.

With four replica cells on RBL, RBL reaches ground about 0.1 ns after RWL rises. The time from RWL
to SAE is then set by the detector and the SAE driver, not by RBL. With the first sizing (a
balanced 0.5 um detector and an 8 um driver) SAE came 0.46 ns after RWL at ss_cold and the data
split at SAE was 940 to 1200 mV over the corners.

We gave the detector a 2 um pull-up, so that it switches high on RBL, and made the driver 20 um for
the 16 footers. The split at SAE dropped to 600 to 780 mV, which is still far above the 120 mV that
the sense amplifier needs. We kept four replica cells. Fewer cells would make RBL slower than the
detector chain and would not reduce the split.
