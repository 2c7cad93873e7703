# Wordline driver at the row pitch

The schematic decoder had NAND3 stacks of 2.5 um NMOS and a 4 um / 2 um wordline inverter, and
the first cut measured 0.38 ns from WLEN to the wordline at ss_cold. Drawn at the array's 3.6 um
row pitch, with the rails shared by mirrored rows, every device has to fit one row, which leaves
about 1 um of NMOS and 1 um of PMOS for each finger.

The first drawn decoder used single 0.98 um and 1.02 um devices in the NAND3s, two-finger
inverters, substrate and well ties under the rails, and bus lines at a 0.6 um pitch. The
`wordline` testbench on the extracted block gave 570 ps at ss_cold against the 600 ps of the
row. Probing the stages showed where the time went:

| Stage | Delay at ss_cold |
|---|---|
| predecode NAND3 | 85 ps |
| predecode inverter into its line (22 to 32 fF) | 155 ps |
| row NAND3 | 167 ps |
| wordline inverter | 164 ps |

Most of a predecode line's capacitance was coupling to the neighbouring bus lines, which switch
in the same access.

We made three changes:

- The ties moved from under the rails to the left end of each row. A gate must stay 0.33 um from
  a substrate tie (pSD.j with pSD.c1), so the tie strip had cost each NMOS 0.18 um and each PMOS
  0.2 um. The devices are now 1.16 um (NMOS) and 1.22 um (PMOS), and no active lies more than
  6.3 um from its tie.
- The predecoder inverter has four fingers and the wordline inverter three.
- The bus pitch went from 0.6 um to 0.9 um.

The extracted decoder now gives 516 ps at ss_cold, 320 ps at tt and 236 ps at ff_hot. The cost is
in device count, since every finger extracts as a device of its own: the drawn decoder has 336
devices against 216 in its schematic, and the macro benches simulate the extracted one. Wider
single devices would need a taller row than the array's, which is possible for the predecoders
below the array but not for the drivers.
