# Model access time against the macro

The model's access time is T_RWL_NS + C_RBL_FF (VDD_V - V_TRIP_V) / (N_REPLICA I_READ_UA) +
T_SAE_NS + T_SENSE_NS, each term from a block run of the model bench at the same corner. The bench
also times the same two reads on the transistor macro, and row model_access holds the difference
to 15%.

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

`signoff sim signoff/kunqcell.toml model --corner C --samples 0`, on the design of commit 806ba7a:

| Corner | Model (ns) | Macro, last Q bit (ns) | Error |
|---|---|---|---|
| tt | 0.893 | 0.980 | 8.9% |
| ss_cold | 1.410 | 1.566 | 10.0% |
| ff_hot | 0.652 | 0.709 | 8.1% |
| sf_cold | 1.150 | 1.253 | 8.2% |
| fs_hot | 1.136 | 1.271 | 10.6% |

The model is 8 to 11% fast at every corner, for two reasons that the bench's node timings show:

- The replica time is 30 to 50 ps short. RWL takes about 0.1 ns to rise, so the replica cells'
  current ramps in, while the model starts the full read current at RWL's half-supply point.
- T_SAE_NS is 21 to 58 ps short. In the macro RBL slows below the trip level and VDDP droops about
  35 mV at tt, while the SAE deck drives RBL with a straight ramp on a steady supply.

We left both in the model rather than fit a factor to the macro. A term for the RWL rise time, or
a block run of the replica column with its driver, would close most of the gap.

Each corner costs about 100 CPU seconds, about 22 for the block decks and 80 for the macro run.

## The planted header fault

`tests/faults/header_finger_width.patch` gives each header device the width of one finger, so the
header is 20 um instead of 80 um. On a patched copy at ff_hot the model bench gave I_SLEEP_UA
0.764 uA instead of 0.792 uA, since the sleep block run carries the header's off current, and the
macro's access 0.719 ns instead of 0.709 ns. The access bench at ss_cold, 85 C, gave a VDDP droop
of 99.3 mV, so the vddp_droop row (60 mV) catches it.
