# Convergence of the column and macro benches

Two benches stopped in ngspice rather than on a circuit fault.

- column_read: in the first whole signoff run the operating point failed for 20 of the 30 seeds at ss_cold and one seed at tt, with gmin and source stepping both failing and "timestep too small" on the first time point. The deck sets every cell with .ic and holds VDD constant from time zero. The run now starts with `uic` from those initial conditions, with every other node at ground. CLK stays low for the first 5 ns, so the precharge charges the bitlines and the replica bitline before the first write. One failing seed at ss_cold then gave 4 correct bits and a split of 311 mV.
- function: with the simulator's default reltol of 1e-3 the run at tt stopped at 61.3 ns with "timestep too small", on the input edges of the first write. A 75 ns copy ran through with reltol 5e-4 (306 time points) and with 1e-4 (452 time points). The macro decks now use 5e-4, which keeps the function bench inside its time budget.
- setup and hold: after the input latches were gated by the wordline path (doc/notes/latch-opening.md), the operating point at full supply failed at ss_cold in both decks, with gmin and source stepping failing and every node at NaN; the same decks had run at ss_cold before the change. The latch gate now depends on the access path, which depends on the latched inputs, and an operating point of the whole macro at full supply is a solve of 256 cells, 23 latches and that loop at once. The access, energy, hold, leakage, screen and setup decks now ramp both supplies from 0 V over 20 ns, as the function deck always did, so the operating point is the trivial one at 0 V. The first cycle starts at 40 ns, after the ramp.
- function, after the array was drawn: with the extracted array the run stopped with a time step too small during the supply ramp, at 8.3 ns at ff_hot and 18.5 ns at ss_cold, because the 256 identical, slightly asymmetric extracted cells resolved at the same instant (doc/notes/power-up-state.md). With the power-up pulls moved to 4 to 12 ns those two ran through, but sf_cold then stopped at 16.5 ns, after the cells were set. Gear at reltol 5e-4 with abstol 1e-11 or maxord 2 stopped at the same time; gear at reltol 1e-4 and trapezoidal integration at 5e-4 both ran through. On the energy deck (162 ns, tt) gear at 1e-4 took 416 CPU seconds and 3,075 time points, gear at 5e-4 294 s and 1,660 points, and trap at 5e-4 180 s and 1,117 points. The macro decks now use trap at 5e-4 with the KLU solver, which on the same deck with a 2 ns max step cut gear's 269 s to 207 s and left the energy figure unchanged to five digits. The energy figure moves from 3.807 pJ (gear, 1e-4) to 3.829 pJ (trap, 5e-4), 0.6%.
- column_read, after the deck was shortened: in the whole signoff run of commit 55e27be at tt, mismatch seed 24 stopped with a time step too small at 65 ns, on the rising clock edge of the first read of 0, with gear at reltol 1e-4 (with or without KLU). The measures that followed kept the values of the earlier reads, so the run printed 2 correct bits and a split of -160 mV instead of failing. Trap at the same reltol ran the seed through (4 bits, 159 mV). The deck now uses trap, and ends with an error when the transient stops before its end, so such a run is void rather than a wrong figure.
- Tolerances, deck by deck, for CPU time. Every trial below reran folders of the whole CI run of
  commit 6306ebf with one option changed and compared every printed figure.
  - leakage and leakage_high now run at the harness's reltol of 5e-4 with a voltage tolerance of
    10 uV. At ff_hot the leakage deck took 2,432 time points instead of 3,957, with the same
    standby current to six digits (0.712742 uA); the settled slope read 0.00151 instead of
    0.00133 mV/us, both far under what a 10 uV tolerance resolves over 1 us and under the row's
    1 mV/us.
  - column_read, weak_write and qcrit stay at 1e-4. At 5e-4 the split at SAE moved by up to
    15 mV (20 seeds at ss_cold and ff_hot), the healthy cell's lowest node in weak_write by up to
    4 mV, and 2 of 40 qcrit figures by 0.1 fC. A 20 ps max step in qcrit left every figure as it
    was and saved no CPU time, because the strike sets the steps.
  - function at reltol 1e-3 with a 10 uV voltage tolerance ran a 300 ns copy at tt with 19% fewer
    time points, but the whole deck at ss_cold and sf_cold stopped with a time step too small at
    63.0 and 62.7 ns, in the first wake, at the harness's clock buffer. 7e-4, and trtol 14 at
    5e-4, stopped at the same point, and so did damped trapezoidal integration (xmu 0.49 and
    0.45), and 10 fF of wire load on every input pin. A dump of the ss_cold run just before it
    stopped showed CE ringing by about 40 mV from one time point to the next after its edge, the
    ringing of trapezoidal integration on a pin with little capacitance, but the stop itself
    follows VDDP: with the header's gate driven up to three times more slowly the run stopped
    later, each time with VDDP between 0.49 and 0.55 V, where the logic on VDDP starts to switch.
    A copy whose input latches were held open by ISO through the wake stopped the same way, so the
    latches alone are not the cause. Gear at 1e-3 ran through, in as many time points as trap at
    5e-4. setup and hold at 1e-3 ran at ss_cold with the 70 um header and stopped in
    their first wake (42.9 ns) with the 80 um header. These decks stay at 5e-4.
  - Raising the iteration limit per time point (itl4 20 or 40) left the 300 ns function copy at
    exactly the same 7,556 iterations and 275 rejected points, so the rejections are set by the
    truncation error, not by failed Newton steps.
- access, after the column slice, the row drivers and the timer were drawn: at ss_cold, -40 C
  the run stopped with a time step too small at 62.8 to 63.1 ns, in the first wake with VDDP near
  0.49 V, at the harness's clock buffer, the same place as the function runs above. It ran
  through with the earlier write driver (three NAND2 a bitline), and stopped again with the new
  one-gate precharge logic on the schematic periphery and on the extracted blocks. Gear at 1e-3
  ran through at -40 C and stopped at 85 C (66.6 ns). A clocked keeper of the input latches set
  back to 0.3 um and rshunt 1e12 both stopped at 62.8 ns. On 75 ns copies of the -40 C deck,
  trap at 3e-4, gear at 5e-4 and trap at 5e-4 with an absolute current tolerance of 0.1 nA (the
  default is 1 pA) all ran through, and trap at 4e-4 stopped. With abstol 1e-10 the function
  deck at ss_cold then stopped at 63.2 ns in the same way, so the tolerance only moved the point
  of failure. A dump at 62.7 ns showed VDDP at 0.49 V, about the threshold at ss and -40 C, with
  ctrl's clock inverters and every other gate on VDDP starting to conduct at once (clk_n had been
  pulled 0.12 V below ground while its PMOS was off). Trap at 3e-4 ran the function deck at
  ss_cold through that point, but the screen deck at tt stopped at 92.9 ns, in a weak write, at
  the same clock-buffer node. With a kit buf_8 as the clock driver in place of the buf_4 the
  screen deck ran through at 3e-4, and the function deck at sf_cold stopped at 65.3 ns, now at the
  buf_8's inner node. Gear at 5e-4 stopped at sf_cold too (64.7 ns), and trap at 3e-4 without KLU
  passed all four cases at 36% more CPU time than with KLU. A rerun inside the deck after a stop
  does not help, because signoff refuses a log with a stopped transient in it. The harness now
  uses trap at reltol 1e-4 with KLU and the buf_8 clock driver, as the wake deck always did: the
  energy deck at tt took 266 CPU seconds against 205 at 3e-4 and gave 4.116 against 4.120 pJ.
  The access deck at ss_cold, -40 C then stopped at 66.1 ns at 1e-4 as well. With 50 fF on the
  clock pin, about the route from the pin to ctrl and sleep in the assembled macro, the seven
  cases that had stopped (access at -40 and 85 C, function at ss_cold and sf_cold, screen, energy)
  all ran through their first 80 to 100 ns at 1e-4; at 3e-4 the access deck at 85 C still stopped
  and at 5e-4 three of them did. The harness now has the buf_8 driver, 50 fF on CLK and reltol
  1e-4. A stop of this kind has moved with every netlist change so far, so this is the setting
  that passed every case we tried, not a proof that none can stop.
- column_read, in the CI run of commit 378619b: mismatch seeds 27 and 30 at tt stopped with a
  time step too small at 65 ns, at the deck's own clock buffer (xbclk, a kit buf_4), with trap at
  1e-4. The deck now drives its clock as the macro harness does, through a buf_8 with 50 fF on
  the pin; both seeds then ran through, with 4 bits and splits of 651 and 621 mV.
- The first wake, once more, after the column slice was drawn. A dump of all nodes of the access
  deck at ss_cold, -40 C, at reltol 5e-4 showed the run stopping (65.9 ns) while ISO fell, not
  while VDDP passed the logic's threshold: VDDP was already at 1.077 V, but ISO took 2.5 ns to
  fall from 1.14 to 0.24 V and ISO_N had only reached 0.33 V. The VDDP-ready NAND's output follows
  VDDP's last, slow approach to VDD, so ISO_N held the gates that it releases (the write drivers'
  precharge gates, the timer's capture enables, the CE latch) in their switching region together
  for nanoseconds, with steps of 0.3 to 0.6 ns and ringing of 10 to 20 mV from one time point to
  the next on ctrl's clock and delay nodes and the decoder's driver inputs. Two inverters after
  the detector now give ISO a clean edge (cells/sleep.spice); in the wake bench ISO falls 1.6 ns
  after CE at ss_cold against 2.9 ns before.
- With that change, trap at 5e-4 with the buf_8 and 50 fF on CLK ran every function corner, both
  access runs, the energy, screen, leakage and wake decks through, and setup and hold at ff_hot,
  but setup and hold at ss_cold stopped at 43.06 ns, in their first wake, as VDDP passed 0.5 to
  0.7 V, again at the clock driver's inner node. Without the 50 fF and with a buf_4, function at
  sf_cold stopped at 62.7 ns. trtol 14 stopped function at ss_cold and sf_cold at 62.9 and 62.6 ns,
  and reltol 1e-3 stopped sf_cold at 62.6 ns. Gear at 5e-4 ran the first 120 ns of setup at
  ss_cold through in 886 time points. Trap with xmu 0.4, which damps the ringing that the dumps
  show, ran setup and hold at ss_cold through in 683, but then stopped function and energy at tt
  at 62.44 ns, in their first wake.
- In every one of these stops the step was 0.2 to 0.3 ns while VDDP rose from 0.5 to 0.75 V and
  ctrl's clock nodes swung by half the supply within one step. The stimulus files now carry a
  source of no consequence with a vertex every 50 ps from 0.3 to 3.3 ns after CE first rises, so
  that ngspice places a time point there (scripts/gen_stimulus.tcl). With vertices every 20 ps,
  setup at ss_cold and energy at tt ran through both with plain trap and with xmu 0.4; with
  vertices every 50 ps setup and hold at ss_cold and energy at tt ran through with plain trap. On
  the first 90 ns of the energy deck the window costs 320 time points and 35 CPU seconds. The
  harness is back at plain trap, reltol 5e-4, with the buf_8 and 50 fF on CLK kept.
- The access deck and the model bench's macro run went back to reltol 1e-4 on their own, as the
  wake deck is. At 5e-4 the access deck at ss_cold, -40 C read 2.505 ns against 2.450 ns at 1e-4
  on the same netlist, and the droop 45.4 against 47.8 mV, and the model bench's error grew from
  12.5 to 14.1% of its 15% bar with the slower transistor figure. The function, setup, hold,
  screen, energy and leakage decks read bits, charge or a settled current, and stay at 5e-4
  (energy 3.834 pJ, against 3.822 pJ at 1e-4 in the CI run of 06f677d without the new ISO edge).
