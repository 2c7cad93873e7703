# Q capture enables of the drawn timer

The timer's NAND2 (det and ISO_N to SAEQ_N) and NOR2 (sae_n and ISO to SAEQ) drive the capture
stacks of all 16 sense amplifiers. In the first cut they were sized 2 um and 1 um (NAND2 PMOS),
4 um (NAND2 stack), 4 um (NOR2 stack) and 1 um (NOR2 NMOS). Drawn in the decoder's rows, every
finger is about 1.2 um, so the sizes moved to whole fingers.

With two fingers an input throughout, the `sense_enable` testbench on the extracted timer put
SAEQ 303 ps after SAE at ss_cold, where the first cut's schematic gave 156 ps in the same
testbench. Three fingers an input brought it to 206 ps. With these sizes and the drawn decoder's
sizes in the schematics, the access testbench at ss_cold and -40 C (`signoff sim` of the
working tree) gave 50.4 mV for q_after_read, over its 50 mV limit, where the first cut's timer
and decoder gave 47.0 mV on the same deck.

The largest excursion comes as Q starts to fall in a read. The Q driver's gate (hold_n) is pulled
up through the capture stack's enable, so a sharp SAEQ_N edge kicks Q above VDD through the
driver's gate-drain capacitance before it falls. We ran the access deck with single changes to
the timer's schematic:

| Change | q_after_read at ss_cold, -40 C |
|---|---|
| first cut's timer and decoder | 47.0 mV |
| drawn decoder, timer with three fingers an input | 50.4 mV |
| as above, NAND2 stack at two fingers (2.32 um) | 45.0 mV |
| as above, and NAND2 PMOS at two fingers, NOR2 NMOS at one | 45.0 mV |

A slower SAEQ_N edge is the lever, so the drawn NAND2 has two fingers an input on both sides and
the NOR2 three PMOS fingers an input in series with one NMOS each. SAEQ now comes 189 ps after SAE
on the extracted timer at ss_cold. The access deck, with the other blocks' schematics as they were
in the runs above, gives 45.1 mV with an access time of 1.86 ns. The first cut's timer and
decoder gave 1.68 ns on the same deck; the 0.18 ns are the drawn decoder's
(doc/notes/wordline-driver-pitch.md).
