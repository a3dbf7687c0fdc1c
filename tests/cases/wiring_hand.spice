* wiring test case: two nodes split into pieces as RC extraction names them
.subckt blk A B X Y VSS
C1 x__a1 VSS 1f
C2 x__a2 y 0.5f
C3 x__a1 x__a2 200a
C4 y VSS 2e-15
+
C5 A__t0 b 3.0e-16
R1 x__a1 x__a2 12.5
.ends blk
* a second subcircuit is not read
.subckt other X
C9 x 0 1p
.ends
