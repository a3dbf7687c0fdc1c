* wiring test case: a capacitor whose value is not a number
.subckt blk X VSS
C1 x VSS one-femtofarad
.ends blk
