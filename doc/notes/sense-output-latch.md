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

## Held output on VDD

The clocked driver left Q to a 0.15/0.5 um keeper between reads. At ss_cold the end of every
read, when SAE falls and the latch nodes return with the precharge, kicked a held 1 to 1.25 V and
a held 0 to -0.08 V for about 3 ns (kunqcell design review, R16). The periphery now also sleeps on
VDDP, and Q must hold while VDDP floats anywhere from VDD down to 0 V (kunqcell architecture,
section Standby).

The amplifier, its isolation and the detectors stay on VDDP. SISO takes the place of WEN at the
second isolation device. Q is now driven by a static inverter from a latch on VDD:

- An NMOS stack (SAEQ, set) pulls hold_n low for a 1, and a PMOS stack (SAEQ_N, rst_n) pulls it
  high for a 0. hold_n is the input of the Q inverter.
- The enable of each stack sits at the rail and is the device held off while asleep, so no level
  on a floating VDDP can write hold_n. The data devices sit next to hold_n, and everything that
  switches at the end of a read is one inverter away from Q.
- hold_n is held by a latch of minimum devices. Its feedback is opened while SAEQ is high, so the
  stacks never fight it.
- Every PMOS, those on VDDP too, sits in the n-well on VDD. The isolation devices and the latch
  nodes reach the bitline level while VDDP is low and must not forward-bias a well.
- The detectors switch near half the supply (they were skewed low before). The common-mode dip of
  the winning latch node when SAE rises is at most 470 mV (ff_hot), so it does not reach them.

| Port | Domain | Function |
|---|---|---|
| BL, BLB | VDD | bitlines, precharged outside the block |
| SAE | VDDP | sense enable from the replica timer |
| SISO | VDDP | sense isolation, high through a write until the written bitline is restored |
| SAEQ, SAEQ_N | VDD | capture enable and its complement: SAE while awake, 0 and VDD while asleep or waking |
| Q | VDD | read data, held until the next read |
| VDDP, VDD, VSS | supply | switched periphery supply, always-on supply, ground |

The macro must give the block two timings:

- SAEQ must rise and SAEQ_N fall within 0.15 ns of SAE (50 % points, ss_cold), with the load of
  16 columns (1.8 fF a column on SAEQ and 4.1 fF on SAEQ_N, plus wire). Q falls later by as much
  as SAEQ_N is later than 0.16 ns, and Q rises later once SAEQ is more than about 0.12 ns late.
  In a copy of the block testbench, an sg13g2_nand2_2 from SAE for SAEQ_N with an sg13g2_inv_2
  after it for SAEQ gave 0.68 ns (Q falling) and 0.95 ns (Q rising).
- SISO must be low before the read's wordline rises. Latch nodes still isolated while the split
  develops keep the precharge level, and the latch resolves on its own offset.

## Block results

Schematic runs of the block testbenches, no mismatch: `benches/blocks/senseamp.sp` at ss_cold
(1.08 V, -40 C) and `benches/blocks/senseamp_standby.sp` at ff_hot (1.32 V, 85 C). Q drives a kit
sg13g2_inv_1 and 10 fF, SAE and SISO come from kit buffers on VDDP, and SAEQ and SAEQ_N from kit
gates on VDD (SAEQ_N falls 0.16 ns after SAE).

| Figure | Result |
|---|---|
| SAE to Q falling, 120 mV split | 0.366 ns |
| SAE to Q rising, 120 mV split | 0.316 ns |
| largest move of a held Q at the end of a read (q_kick_mv) | 3.8 mV |
| Q outside the rails between reads | 2.3 mV |
| Q outside the rails during its own transitions | 54.8 mV |
| Q move through a full write swing on BL with SISO high | 0.01 mV, latch nodes stay above 1.065 V |
| Q move through two sleeps, VDDP to 0 V over 1 us | 4.1 mV |
| reads correct | 7 of 7, one of them after a sleep |
| current on VDD asleep, Q = 1, VDDP at 0 V and at half supply (ff_hot) | 4.86 nA and 4.59 nA |
| current on VDD asleep, Q = 0, VDDP at 0 V and at half supply (ff_hot) | 3.37 nA and 3.10 nA |

In each sleep, 100 ns into the fall of VDDP, SAE pulses with the bitline of the other value at
ground. The detectors rise to about 1.0 V, and the enables hold Q.

The 55 mV during a transition is the Miller bump of the Q inverter, which an sg13g2_inv_1 driving
the same load shows too (40 to 47 mV at ss_cold for input edges of 50 to 100 ps). It lasts about
0.1 ns. The access testbench measures Q outside the rails between reads, from 5 ns after
each read's rising edge to the next one.

A copy of the ss_cold testbench without its sleep part, run at tt, ss at 85 C, ff_hot, ff at
-40 C, sf_cold, fs_hot and fs at 1.32 V, gave at most 0.372 ns of sense time (ss at 85 C) and at
most 6.5 mV of kick (ff, 1.32 V).

The column's current on VDD asleep is 4.9 nA at most, of which the PMOS stack's enable is 1.6 nA
and the Q inverter's off NMOS 1.9 nA. The 16 columns take about 78 nA of the 0.15 uA line
of the standby budget that also holds the header, clamps, sleep control and isolation.
