Design review
=============

The plan was reviewed twice before and during the first cut, and once more when it moved to a
low-leakage cell and a sleeping periphery. Each finding below was shown by a concrete case worked
through the plan. The first review gave R1 to R10, the second S1 to S3, and the review of the
standby and energy change R11 to R15. R16 was found in the first cut's waveforms. The review of
the whole specification built and of the plan to draw the periphery gave R17 to R24 and the minor
points M1 to M5. The table keeps the failing case, its severity, what was done about it, and the
bench or run that covers it. R21 and M2 to M5 belong to the assembled macro, which is not drawn
yet; they stay open until it is, and no row of the specification waits on them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A weak write whose bitline is clamped one PMOS threshold above ground leaves the access
       device with almost no gate drive at 1.08 V, so a cell with a 4L pull-up never flips.
     - fatal
     - The weak leg pulls the bitline of the stored 1 with an NMOS sink that mirrors half the
       current of a replica pull-up of twice the cell's length, with the wordline fully driven.
     - ``weak_write`` at every corner with 100 seeds (rows ``weak_write_keep`` and
       ``weak_write_flip``), and the 1L to 4L sweep in ``doc/notes/weak-write-boundary.md``.
   * - R2
     - With both precharges off in a weak write, the bitline of the stored 0 is discharged by the
       cell and writes the old data back.
     - fatal
     - Each bitline has its own precharge gate, and during every write the bitline that stays
       high keeps its precharge on.
     - ``weak_write`` prints both bitline voltages of both data polarities at the end of the weak
       write.
   * - R3
     - SAE ended the wordline, and the replica bitline recharged while CLK was still high, so the
       read repeated several times in one cycle.
     - serious
     - A read-done latch in ``ctrl`` is set by SAE and cleared by the low clock, and the replica
       column is precharged only in the low phase.
     - ``function`` prints ``wl_pulses_fewest`` and ``energy`` prints ``read_wl_pulses``; both
       must be 1.
   * - R4
     - A leakage run from an unknown state can leave a cell or latch metastable, or a write path on.
     - serious
     - The bench writes a checkerboard through the pins, then stops CLK low with CE low.
       Wordlines and write enables are gated by the high phase of CLK. Since the standby change it
       runs 20 us and averages over the last microsecond (R14), and every cell of the macro benches
       is set during the supply ramp (``doc/notes/power-up-state.md``).
     - ``leakage`` at ff_hot, with the node voltages of two cells printed beside the current.
   * - R5
     - A sampled row whose figure is the same in every seed is refused, so a working 0/1 bench fails.
     - serious
     - ``weak_write`` prints the healthy node's lowest and the defect node's highest voltage, and
       ``column_read`` prints the bitline split at SAE, beside their counts.
     - ``weak_write`` and ``column_read`` with their full sample counts.
   * - R6
     - A near-minimum cell has about 2.2 fF per storage node and misses 5 fC at fs_hot.
     - serious
     - The first cut had a 0.5 um pull-up, 1.0 um pull-down and 0.6 um access device. For
       standby the cell became 0.8/0.26 um pull-ups, 0.5/0.13 um pull-downs and 0.33/0.13 um
       access devices, with the same pull-up current and more gate charge on each node; its
       nominal critical charge at fs_hot is 11 fC (off NMOS) on the schematic cell.
     - ``qcrit`` at every corner with 100 seeds on the extracted cell, and the writes of
       ``function`` at sf_cold.
   * - R7
     - The function bench could take 25 to 50 minutes a corner, or 110 minutes with a 10 ps step.
     - serious
     - Input latches replace flip-flops and the macro decks use a 0.5 ns step. A four-cycle
       macro run of writes (schematic, tt) took 143 points a cycle, and the whole function bench
       averaged 164 points a cycle over its 77 cycles at tt. In the whole signoff run of
       2026-12-25 of commit ff4e63f (schematic, 8 ngspice runs at once on 8 cores) the function
       bench took 25.0 minutes at tt, 26.8 at ss_cold, 24.0 at ff_hot, 25.0 at sf_cold and 23.9
       at fs_hot, and the whole run 48.7 minutes.
     - The README gives the measured time of the function bench and of the whole signoff run.
   * - R8
     - A planted circuit fault aimed at a function row would rerun it at every corner and double
       the CI time.
     - serious
     - Circuit faults aim at the short single-corner rows (``access_time``, ``leakage``,
       ``energy``). The first, wordline clamps wired to iso_n, fails ``energy`` at tt (4.47 pJ in a
       ``signoff sim`` of the patched tree). The second, header devices drawn at one finger's
       width, fails ``vddp_droop`` at ss_cold (99.3 mV) and moves the model's standby current,
       through the model bench's sleep block run (``doc/notes/model-access.md``).
     - The ``faults`` check of ``signoff run`` (energy and vddp_droop rerun on patched copies,
       about 4 CPU minutes in the CI run of 85fdb83).
   * - R9
     - The periphery energy was budgeted at half its real value.
     - minor
     - Latches replace flip-flops. After the standby change (R15) the row is met, with ctrl the
       largest share of both cycles (``doc/notes/energy-per-access.md``).
     - ``energy`` at tt.
   * - R10
     - Writing both patterns before any read leaves only 256 bits to read.
     - minor
     - The bench writes the checkerboard, holds 100 ns of standby and reads every word, then does
       the same with the inverse.
     - ``function`` prints ``bits_correct`` out of 512.
   * - S1
     - No transistor bench drove the weak-write mode through TM_WW, so a ``ctrl`` that raised WWEN
       without blocking WDEN would flip every healthy cell and pass every row. The column-slice
       bench drives the enables itself.
     - serious
     - A whole-macro bench drives the pins alone. It writes a word, weak-writes its inverse and
       reads it back for both data polarities, with a 4L pull-up on the q side of one cell and on
       the qb side of another, and requires exactly those two bits to flip.
     - Project row ``screen_pins`` (bench ``screen``) at tt.
   * - S2
     - The plan gave no setup or hold time. An address that changes just before the rising edge of
       a write can open the old wordline with the write drivers on, and inputs that change just
       after the edge can reach latches that are still open.
     - serious
     - The inputs have a setup time of 0.5 ns and a hold time of 0.3 ns to the rising edge of CLK.
       The screen sequencer's flow uses the same figures, and the 8 ns t_wake on CE, as output
       constraints (``flow/wwscreen.sdc``).
       The hold bench then showed a third case at ff_hot: the latches opened on the falling edge
       while the write wordline was still high, so the next cycle's data overwrote the word. The
       latch gate now opens only once the wordline path is off
       (``doc/notes/latch-opening.md``).
     - Project rows ``input_setup`` and ``input_hold`` (benches ``setup`` and ``hold``) at ss_cold
       and ff_hot, and rows ``flow_hold_slow`` and ``flow_hold_fast`` (bench ``flow``).
   * - S3
     - With one stored value the off-NMOS strike always hits the same node, so an asymmetric or
       mismatched cell can pass on its stronger node.
     - serious
     - ``qcrit`` bisects both strike types with the cell storing 0 and storing 1, and reports the
       lower charge of the two states for each type.
     - ``qcrit`` prints the charge of each state beside ``qcrit_n_fc`` and ``qcrit_p_fc``.
   * - R11
     - After a read of 0x0000 at ff_hot CE goes low, VDDP floats down at about 1 V/us, and the Q
       driver's PMOS gates, driven from VDDP, turn on below about 1.0 V and overpower the keeper,
       so Q reads 0xFFFF without a read. The CE latch's gate settles at the sleeping VDDP too.
     - serious
     - Every signal from VDDP into VDD passes an isolation gate on VDD held idle while asleep
       (precharge and equaliser gates high, Q-capture enables SAEQ and SAEQ_N off, the CE latch's
       gate closed). Q is held by a static latch on VDD, and the capture stacks have their enable
       device at the rail. Sleep is a set-reset state on VDD with CE high dominant.
     - ``wake`` at ss_cold and ff_hot (project row ``standby_wake``) checks Q through at least
       5 us of sleep and after wake.
   * - R12
     - CE rises 1 ns after a rising edge after a sleep. RBL has leaked low while asleep, so once
       VDDP is up the detector would raise SAE for the rest of the high phase and Q would take the
       sense latches' offset.
     - serious
     - The replica precharge is on while asleep or waking in either phase of CLK (RPRE_N isolated
       low), so RBL is high when ISO falls. The Q-capture enables stay off until ISO falls.
     - ``wake``, with its first wake 1 ns after a rising edge and Q checked before the next read.
   * - R13
     - CE falls 1 ns after the rising edge of a write and CLK stays high, so the access never ends
       and the macro stays awake.
     - minor
     - Standby is CE low at a rising edge, with CLK then stopped in either phase. An access whose
       edge saw CE high is held until the falling edge, and the README says so.
     - Project row ``leakage_clk_high`` (bench ``leakage_high``) at ff_hot.
   * - R14
     - The leakage bench averaged 50 ns after CE fell, while VDDP and the floating bitlines take
       1 to 10 us to settle at ff_hot; and a header that also restored the bitlines would need
       about 290 um and leak twice its budget.
     - serious
     - The precharge devices sit on VDD with isolated gates, 0.26 um long, so the header
       carries only logic current. The leakage bench runs until VDDP and two bitlines move by less
       than 1 mV/us and averages over the last microsecond.
     - ``leakage`` at ff_hot prints VDDP, two bitlines and their slopes beside ``standby_ua``, and
       a project row holds the slopes.
   * - R15
     - SAE came 0.11 ns after the wordline, but the wordline fell 0.6 ns after SAE through ctrl and
       the decoder, so every read drained its low bitlines; even a read without swing left the
       mean near 3.5 pJ.
     - serious
     - The replica detector ends the read wordline at each driver (KILL_N into a NAND3), the sense
       isolation is held until a written bitline is restored, the access device is 0.33 um, and
       the write driver and the precharge gate logic were resized
       (``doc/notes/energy-per-access.md``).
     - ``energy`` at tt, with ``read_wl_pulses`` of 1.
   * - R16
     - At ss_cold a held Q was kicked 170 mV above VDD and 80 mV below ground at the end of each
       read, held only by a weak keeper while the stacks beside it switched.
     - minor
     - Q is driven by a static inverter from a latch on VDD, and the capture stacks write the latch
       node, not Q (``doc/notes/sense-output-latch.md``).
     - ``access`` prints ``q_excursion_mv`` between reads beside ``access_ns``.
   * - R17
     - The sense amplifier's Q hold latch (0.15 um devices) flipped at 3.1 fC at ss, 1.08 V,
       -40 C, a third of the cells' 10.5 fC; the input latches of ctrl flipped at about 6 fC.
     - serious
     - The hold latch's forward and feedback PMOS are 1 um (still 0.26 um long for standby), its
       NMOS 0.5 um, and the capture PMOS 3 um so that Q keeps its 0.4 ns budget. The input
       latches' clocked keeper is 1.3/0.5 um. The lowest nominal figures are 14.8 fC for the hold
       latch (extracted, fs_hot) and 12.4 fC for the input latches (ss_cold)
       (``doc/notes/periphery-strike.md``).
     - ``strike`` at every corner (rows ``strike_qhold``, ``strike_qhold_asleep``,
       ``strike_input``), and the planted keeper fault caught by ``strike_input``.
   * - R18
     - The precharge and the sense amplifier's kick-back lift the floating bitlines about 150 mV
       above VDD at the start of every read, while the read-margin bench held them at VDD.
     - minor
     - ``access`` prints ``bitline_above_vdd_mv``, the highest bitline above VDD in the first
       5 ns of each read. It gave 166 mV at ff_hot, 85 C (schematic periphery), and the
       read-margin bench now holds its bitlines at VDD + 166 mV at every corner.
     - ``access`` and the ``read_snm`` rows.
   * - R19
     - After a sleep a write whose CE rose 2.8 ns before the edge was made in full, though the
       README said that no access starts inside t_wake.
     - minor
     - The README and the datasheet say that such an access may or may not be made, as the model
       treats it. A sweep of CE against the edge put the boundary between 2.5 and 3.0 ns at
       ss_cold and between 2.0 and 2.5 ns at ff_hot, and no other word moved
       (``doc/notes/ce-inside-wake.md``).
     - ``scripts/ce_sweep.tcl``, run once outside CI.
   * - R20
     - The kit CE latch, closed through sleep, flipped at 9.8 fC; a CE_R set by a strike would
       start an access at the next wake with input latches that powered up at random. The
       read-done latch was in no bench.
     - serious
     - The CE latch is our own: a clocked input, a keeper, and a NOR with ISO on its output, so
       CE_R is 0 whenever the macro is asleep or waking. The read-done latch is its own
       subcircuit in ctrl, so the strike bench holds it in its state between SAE and the falling
       edge of CLK.
     - ``strike`` (rows ``strike_ce_asleep``, ``strike_ce_awake``, ``strike_read_done``) and
       ``wake``.
   * - R21
     - A drawn VDDP rail from the header to the SAE driver adds about 40 mV of droop that no row
       sees while the blocks are joined by the schematic top level.
     - serious
     - Open until the macro is assembled: its own configuration, extracted with resistance, holds
       the droop at the SAE driver and the far row.
     - the assembled macro's configuration (not built yet).
   * - R22
     - The whole run left about 10 CPU minutes for the drawn periphery, its dummies and the new
       benches.
     - serious
     - The write driver's precharge gate is one complex gate a bitline in place of three NAND2
       (128 devices fewer in the macro), the timer's 24 RWL load dummies are 2 devices and its two
       predecode dummy pairs one, and the strike bench bisects inside one run a latch kind and
       corner. The macro decks' first wake stopped with a time step too small once the periphery
       was drawn; the VDDP-ready detector now releases ISO with a clean edge and the stimulus
       places time points through the first wake, so the decks run at reltol 5e-4 again
       (``doc/notes/convergence.md``). Every new bench and configuration has its CPU minutes in
       the README. The run is still over 200 CPU minutes and stays in ``signoff/pending``.
     - The README's CPU table from the CI run.
   * - R23
     - The drawn bitlines and the larger latches leave no room under the plan's 3.6 pJ.
     - serious
     - The bitlines end in one band at the array's edge, the latches were hardened by restoring
       current, and the write driver's precharge logic switches fewer gates.
     - ``energy`` at tt on the drawn column slice, row drivers and timer, and the split in
       ``doc/notes/energy-per-access.md``.
   * - R24
     - A strike bar of 8 fC over 30 seeds would let a latch be weaker than every cell.
     - serious
     - Every storage node of the periphery is held to the cells' lowest figure, 10.5 fC, nominal
       at every corner, and each latch's weakest corner ran 30 seeds once: the lowest was 11.2 fC
       (input latch, ss_cold) (``doc/notes/periphery-strike.md``).
     - ``strike`` rows at every corner.
   * - R25
     - The committed model parameters predated the drawn periphery and read 38 to 42% fast, since
       the bench judged only the ones it had just derived.
     - serious
     - The bench also compiles ``model/params/``, regenerated on the drawn periphery.
     - row ``model_access_shipped``.
   * - M1
     - The read-margin bench held its bitlines at VDD, and the read margin is worst at ff_hot,
       where the access bench does not run.
     - minor
     - As R18, with the level taken from an access run at ff_hot.
     - ``read_snm`` rows.
   * - M2
     - With the macro inside the stock flow, the sequencer's paths end at its pins and no
       timing view times them.
     - minor
     - Open: an interface Liberty generated from the model's parameters, with the assembly.
     - the flow bench (not built yet).
   * - M3
     - Metal4 left free over the array couples about 18 mV into a floating bitline.
     - minor
     - Open: the LEF obstructs Metal1 to Metal4 over the macro.
     - the assembled macro's lef check (not built yet).
   * - M4
     - The D latches sit in ctrl while the D pins sit under the columns, so 32 straps cross the
       periphery.
     - minor
     - Kept in ctrl for now, where the input latches share one latch gate and its timing
       (``doc/notes/latch-opening.md``); the assembly decides the straps.
     - none yet.
   * - M5
     - The kit-rule script checks wide-metal spacing only on the array, where no line is wide.
     - minor
     - Open: it runs on the assembled macro.
     - the assembled macro's kit-rule rows (not built yet).
   * - M6
     - The datasheet's energy named no data pattern, though D changing in a read gives 4.07 pJ,
       and its read times were of the schematic periphery.
     - minor
     - Both now name their conditions and runs.
     - none (documents).
