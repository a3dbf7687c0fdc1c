* cc_load_mirror, written by cumulatecells from its device list
.subckt cc_load_mirror DIN DOUT S B
XDUM1 S S S B sky130_fd_pr__pfet_01v8 L=2 W=2
XR1 DIN DIN S B sky130_fd_pr__pfet_01v8 L=2 W=2
XR2 DIN DIN S B sky130_fd_pr__pfet_01v8 L=2 W=2
XO1 DOUT DIN S B sky130_fd_pr__pfet_01v8 L=2 W=2
XO2 DOUT DIN S B sky130_fd_pr__pfet_01v8 L=2 W=2
XDUM2 S S S B sky130_fd_pr__pfet_01v8 L=2 W=2
.ends cc_load_mirror
