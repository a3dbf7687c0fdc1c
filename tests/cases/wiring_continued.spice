* wiring test case: a value on a continuation line
.subckt blk X VSS
C1 x VSS
+ 4f
.ends blk
