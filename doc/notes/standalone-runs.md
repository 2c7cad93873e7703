# Standalone runs of the cell library

The bitcell and the replica cell first wrote their transistors as M elements. The kit's
sg13_lv_nmos and sg13_lv_pmos are subcircuits, so plain ngspice stopped with "could not find a
valid modelname". signoff turns such lines into X instances, so its benches ran, but the block
benches in benches/blocks did not. Every device in cells/ is now an X instance, and the block
benches run the cells as they are.

In a .control block ngspice does not accept a parameter expression such as val={vdd/2} in meas.
We take the half-supply level from the saved supply node (let half = v(vdd)[0]/2) and pass it with
$&half.
