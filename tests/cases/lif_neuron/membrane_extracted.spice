* a membrane cell as signoff extract writes it, cut down by hand to the lines the hand model reads
.subckt cc_membrane VMEM ILEAK RST ENI ENIB VSS
X1 VMEM__label0xt2 VSS__label1xt4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 VMEM__label0xt3 RST__label3xt0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 ENIB__label5xt0 VMEM__label0xt2 2e-15
Cw1 VMEM VSS 3.5e-15
Cw2 VMEM__label0xt2 VMEM__label0xt3 9e-15
Cw3 ENI__label4xt0 VSS 4e-15
Rw0 VMEM VMEM__label0xt2 1.5
.ends
