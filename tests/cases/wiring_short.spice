* wiring test case: a capacitor line without a value
.subckt blk X VSS
C1 x VSS
.ends blk
