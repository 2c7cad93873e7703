# VDDP droop away from ss_cold

The periphery runs from VDDP through the 80 um header of the sleep block, with 4 pF of NMOS
decoupling on VDDP. The architecture budgets at most 60 mV of VDDP droop in an access at ss_cold,
and the project row vddp_droop holds the access bench to it at ss_cold, -40 and 85 C, because the
header conducts least at the slow corner. At commit 011e7bc the row reads 47.7 and 53.4 mV.

## What we saw

We ran the access bench at the corner crossings (doc/notes/corner-crossings.md) on the drawn
periphery. The droop is larger at every corner that raises the supply or speeds the devices.

| Devices | Temperature | Supply | vddp_droop_mv |
|---|---|---|---|
| ss | -40 C | 1.08 V | 47.7 |
| ss | 85 C | 1.08 V | 53.4 |
| ss | -40 C | 1.32 V | 66.9 |
| ff | -40 C | 1.08 V | 54.8 |
| ff | 85 C | 1.08 V | 60.9 |
| ff | 85 C | 1.32 V | 80.7 |

Every run read all 64 bits, and the access time at ff_hot is 1.064 ns, so the macro still works
there. The budget's corner, not the function, is what this note is about.

## Cause

A copy of the ff_hot run deck with a 0 V source in series with the header shows where the droop
comes from. VDDP is lowest 1.00 ns after the clock edge of the last read (171.00 ns), 0.07 ns
after SAE crosses half supply, as KILL_N and the wordline fall and SAEQ_N follows. The read at
130 ns gives the same figure at the same point of its cycle. At ss_cold and 85 C the lowest point
is also in the read at 130 ns, 2.16 ns after its clock edge.

| Corner | Droop | Header current at the lowest VDDP | Droop over current |
|---|---|---|---|
| ss_cold, 85 C | 53.4 mV | 0.77 mA | 69 ohm |
| ff_hot | 80.7 mV | 1.76 mA | 46 ohm |

The header is about 1.5 times as strong at ff_hot, but the sense-enable edge draws 2.3 times the
current through it. We read this as the edge switching in a shorter time at ff and moving more
charge at 1.32 V, so that the decoupling carries more of it before the header catches up. Either
way the header's strength does not set the worst corner, and the row's reason for ss_cold does not
hold.

## What we do with it

The row stays at ss_cold, where the plan budgets the droop because a drop of VDDP costs the most
access time there, and its reason in signoff/kunqcell.toml now names the larger droop at ff_hot
instead of the header's strength. At ff_hot the access takes 1.06 ns against the 5 ns limit. The
figures above are the ones to compare against once the assembled macro's droop is read on its
drawn rails, at ss_cold and 85 C, probed at the SAE driver and at the far row.

If 60 mV were meant for every corner, the droop at ff_hot would have to fall by about a quarter.
The header cannot grow much for it, since its 80 um already leak 43 nA of the 50 nA budget at
ff_hot, so about 93 um is the most it can take. The other lever is more decoupling on VDDP. Copies
of the ff_hot deck with 6 pF and with 8 pF ran for more than 27 CPU minutes each, against 5.3 for
the unchanged deck, and were stopped without a figure. The 5 pF trial of
doc/notes/standby-leakage.md stopped in its wake with a time step too small, so larger decoupling
needs its wake looked at before its droop can be read.
