# ngspice pitfalls met in the qcrit bench

An error inside a .control block does not stop ngspice. Our first bench measured the final state with `meas ... at=` at exactly the end of the transient, which is out of the interval. The measure failed, the following `let` lines failed, and the loop went on comparing stale or missing vectors. The bench now reads the final point by index, sets sentinels (t_end = 0, held = -1) before every transient and ends with `quit 1` when a check fails, so that a broken step voids the run instead of printing a figure.

Every `meas` in the control loop printed a `name = value` line into the log, and signoff took each of them as a figure of the bench. The state before the strike is now read by index at the last time point before 0.34 ns, so the log holds the six qcrit figures only.

The step size sets the answer at the 0.1 fC grid. At fs_hot the off-NMOS figure is 11.2 fC with a fixed step of 1 ps or 0.5 ps, 11.1 fC with 2 ps, 11.3 fC with 10 ps and 11.5 fC with 25 ps. Neither trtol = 1 nor a pulse source meant to force breakpoints around the strike brought a coarse step within 0.1 fC, so the bench runs 1.15 ns at a 2 ps step. With a 1 kohm bitline source and a 2 kohm wordline driver in place of kit buffers the cell is the only set of MOSFETs, and one run of about 40 transients takes about 2.5 s.

The bitcell instances its devices with `m` names on the kit's subcircuit models. signoff renames them to `X` when it writes its netlist, but a deck that includes cells/bitcell.spice directly fails in plain ngspice with "could not find a valid modelname". Standalone runs need a copy with the names changed.
