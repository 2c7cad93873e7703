* a schematic array: cells and no wire capacitance
.subckt array BL0 BLB0 WL15 RWL RBL RBLB VDD VSS
xr15c0 BL0 BLB0 WL15 VDD VSS bitcell
xrp0 RBL RBLB RWL VDD VSS replica
.ends array
