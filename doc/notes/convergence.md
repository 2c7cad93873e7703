# Convergence of the column and macro benches

Two benches stopped in ngspice rather than on a circuit fault.

- column_read: in the first whole signoff run the operating point failed for 20 of the 30 seeds at ss_cold and one seed at tt, with gmin and source stepping both failing and "timestep too small" on the first time point. The deck sets every cell with .ic and holds VDD constant from time zero. The run now starts with `uic` from those initial conditions, with every other node at ground. CLK stays low for the first 5 ns, so the precharge charges the bitlines and the replica bitline before the first write. One failing seed at ss_cold then gave 4 correct bits and a split of 311 mV.
- function: with the simulator's default reltol of 1e-3 the run at tt stopped at 61.3 ns with "timestep too small", on the input edges of the first write. A 75 ns copy ran through with reltol 5e-4 (306 time points) and with 1e-4 (452 time points). The macro decks now use 5e-4, which keeps the function bench inside its time budget.
