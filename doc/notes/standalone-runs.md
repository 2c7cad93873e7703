# Standalone runs of the cell library

The bitcell and the replica cell write their transistors as M elements. The kit's sg13_lv_nmos and
sg13_lv_pmos are subcircuits, so plain ngspice stops with "could not find a valid modelname".
signoff turns these lines into X instances, so signoff benches run as they are.

For the block benches in benches/blocks we run a copy of the cells in which the M lines are X
lines. Our own blocks use X instances throughout and run either way.

In a .control block ngspice does not accept a parameter expression such as val={vdd/2} in meas.
We take the half-supply level from the saved supply node (let half = v(vdd)[0]/2) and pass it with
$&half.
