# Model access time against the macro

The model's access time is T_RWL_NS + C_RBL_FF (VDD_V - V_TRIP_V) / (N_REPLICA I_READ_UA) +
T_SAE_NS + T_SENSE_NS, each term from a block run of the model bench at the same corner. The bench
also times the same two reads on the transistor macro. Row model_access holds the difference to
15% for the parameters that the bench has just derived, and row model_access_shipped for those
committed in `model/params/`.

## First runs

- The replica bitline's capacitance was taken from the extracted array alone, 22.4 fF at tt, and
  the model came out far too fast. In the macro RBL also carries the detector's gate and the
  replica precharge, and when the precharge turns off at the clock edge it lifts RBL to about
  1.29 V at tt, so the replica cells start from above VDD. The capacitance deck now holds the
  column's own periphery, switches the precharge off as the macro does, and takes the charge from
  VDD down to V_TRIP_V (41.0 fF at tt). The data bitline likewise carries its precharge, write
  driver and sense amplifier (26.8 fF).
- The capacitance deck picked up a false charge: the cells of column 0 sat at their metastable
  point after the operating point and flipped during the ramp. They now start as a checkerboard,
  and a 20 fF check capacitor in the same deck catches a factor or a sign.
- The read-path deck did not find its operating point at full supply at -40 C. Its supplies now
  ramp from 0 V, as the macro harness does.
- The macro run stopped with a time step too small in its first wake at sf_cold, woken with CLK
  running, as the access program does (doc/notes/convergence.md). Gear at reltol 5e-4 ran through
  but moved the energies by 5 to 6%. The model program wakes with CLK stopped low instead, and runs
  through at every corner at trap 5e-4, within 1.4% of a gear 1e-4 reference on CLK to SAE.

## Result

The model bench in the whole signoff run of commit bec35a6 (2026-12-26, drawn periphery), which
generated `model/params/`. The last four columns split the gap between the macro and the model,
term by term, in ps: RWL after CLK, RBL from RWL to the trip level, SAE after the trip, and the
last Q bit after SAE.

| Corner | Model (ns) | Macro, last Q bit (ns) | Error | RWL | Replica | SAE | Sense |
|---|---|---|---|---|---|---|---|
| tt | 1.298 | 1.499 | 13.41% | 24 | 43 | 22 | 113 |
| ss_cold | 2.096 | 2.450 | 14.46% | 44 | 76 | 36 | 198 |
| ff_hot | 0.933 | 1.055 | 11.54% | 15 | 25 | 14 | 67 |
| sf_cold | 1.669 | 1.919 | 13.01% | 33 | 55 | 25 | 137 |
| fs_hot | 1.675 | 1.945 | 13.90% | 33 | 55 | 32 | 150 |

The model is 11.5 to 14.5% fast at every corner, and every term is short:

- The sense term is the largest. The sense run gives one amplifier the split of a constant read
  current into the bitline, 742 mV at ss_cold, where the column_read bench of the same run sees
  485 to 626 mV at SAE over 30 seeds, and drives SAE from a kit buffer on a steady supply. We have
  not split this gap further.
- The replica time is short because RWL takes about 0.1 ns to rise, so the replica cells' current
  ramps in, while the model starts the full read current at RWL's half-supply point.
- T_SAE_NS is short because RBL slows below the trip level and VDDP droops in the macro, while
  the SAE deck drives RBL with a straight ramp on a steady supply.

We left these in the model rather than fit a factor to the macro. At ss_cold the margin to the
15% limit is 0.5 points, so a periphery change that slows the sense path moves this row first.

Each corner costs about 190 CPU seconds in run bec35a6, most of it the macro run.

## Parameters older than the drawn periphery

Until commit bec35a6 the committed `model/params/` came from the model bench on the schematic
periphery of commit 806ba7a. The replica timer was then made to track the drawn decoder, which
made RWL later, and the committed T_RWL_NS stayed at 0.715 ns at ss_cold, against 1.362 ns from
the read-path run of run bec35a6 (RWL 1.406 ns after CLK in its macro run). The model compiled with the committed files read 38.18 to 42.46% fast (1.410 ns against
2.450 ns at ss_cold) in run bec35a6. Row model_access did not see it, because the bench compiled
the model only with the parameters it had just derived in its run folder. The bench now compiles
the model with `model/params/<corner>` as well, and row model_access_shipped holds that to 15%.

Icarus takes an include from its working folder before its -I folders. The bench runs in its run
folder, beside the derived `kunqcell_params.svh`, so a plain -I to `model/params/<corner>` would
have compiled the derived file again. Each compile now runs in the folder of its own parameter
file, and a test puts a decoy file in the working folder.

## Bitline capacitance with the precharge on

When the write driver's precharge gate became one complex gate, its input PRE_N became PRE,
active high, and the capacitance deck kept the pin at VDD. BL0's precharge was on through the
ramp, and its current read as capacitance: C_BL_FF was 324 fF at ss_cold. It sets the split that
the sense run is given, so the sense run saw 68 mV and T_SENSE_NS came out 56 ps slower, which
hid part of the gap above (12.17% at ss_cold, against 14.46% now). PRE is now low in that deck,
as through every access, and C_BL_FF is 29.9 fF at ss_cold.

## The planted header fault

`tests/faults/header_finger_width.patch` gives each header device the width of one finger, so the
header is 20 um instead of 80 um. On a patched copy at ff_hot the model bench gave I_SLEEP_UA
0.764 uA instead of 0.792 uA, since the sleep block run carries the header's off current, and the
macro's access 0.719 ns instead of 0.709 ns. The access bench at ss_cold, 85 C, gave a VDDP droop
of 99.3 mV, so the vddp_droop row (60 mV) catches it.
