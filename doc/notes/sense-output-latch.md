# Sense amplifier output latch

Our first output stage was a NAND set-reset latch fed by two NAND gates with SAE. At ss_cold Q
took 0.45 ns from SAE with a 120 mV split, because five gates followed the latch. The latch itself
had resolved after 0.15 ns.

We replaced it with a clocked driver on Q. A PMOS stack (SAE and the set detector) and an NMOS stack
(SAE and the reset detector) drive Q only while SAE is high, and a weak keeper holds Q otherwise.
SAE to Q is now 0.36 ns at ss_cold with a 120 mV split. The detectors have a low threshold, so the
common-mode dip of both latch nodes when SAE rises does not reach Q. The SAE term in both stacks
keeps the full write swing, which reaches the latch nodes through the isolation devices, away
from Q.
