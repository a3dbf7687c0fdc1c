* cc_input_pair, written by cumulatecells from its device list
.subckt cc_input_pair DA DB GA GB S B
XDUM1 S S S B sky130_fd_pr__nfet_01v8 L=1 W=4
XA1 DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=4
XA2 DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=4
XB1 DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=4
XB2 DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=4
XB3 DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=4
XB4 DB GB S B sky130_fd_pr__nfet_01v8 L=1 W=4
XA3 DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=4
XA4 DA GA S B sky130_fd_pr__nfet_01v8 L=1 W=4
XDUM2 S S S B sky130_fd_pr__nfet_01v8 L=1 W=4
.ends cc_input_pair
