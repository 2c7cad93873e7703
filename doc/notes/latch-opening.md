# Input latches opened while the write wordline was still high

## Failure

In the whole signoff run of 2026-12-25 (schematic, the clean-clone CI run of commit bbbcf54), the
hold bench read 32 of its 64 bits right at ff_hot and all 64 at ss_cold. Its inputs change 0.3 ns
after each rising edge of CLK, as the outputs of a user's rising-edge flip-flops do. All four words
read back as 0xffff.

A copy of the ff_hot run with the internal nodes saved showed word 3, written with 0x0000 in the
first cycle, flip back to 1 between 79 and 90 ns, that is, at the falling edge that ends its write.
The next cycle's data (0xffff) and address were already waiting at the latch inputs. The latch gate
was CLK through one inverter, so the latches opened at once when CLK fell, and the new data reached
the write drivers (latch and one inverter) before the write wordline had fallen (WLEN, predecoder
NAND3 and inverter, NAND2 and inverter). WDEN and the old wordline were still high, so the drivers
wrote the next cycle's data into the old word. At ss_cold the wordline path won the race.

The other benches change their inputs 1 ns after the falling edge, so they could not see it.

## Cause

The latches open on the falling edge of CLK, while the write enables and the wordline close on the
same edge through a longer path. The plan's rule that inputs may change anywhere outside the setup
and hold window was not true of the circuit.

## Fix

The latch gate is now lat_g = !CLK & pre_d2 (a kit nor2b_2). pre_d2 is WLEN's inverse delayed by two
buffers, the delay that already holds the precharge back until the decoder has closed the wordline.
The latches still close one gate after CLK rises, and now open only once the wordline path is off.
In a read WLEN is already low when CLK falls, so the latches open at once.

After the fix, `signoff sim` at one corner each (schematic, no mismatch; the ss_cold runs and the
ff_hot hold run with the supply ramp of doc/notes/convergence.md):

| Bench | ss_cold | ff_hot |
|---|---|---|
| hold, inputs 0.3 ns after the rising edge | 64 of 64 | 64 of 64 |
| setup, inputs 0.5 ns before the rising edge | 64 of 64 | 64 of 64 |
