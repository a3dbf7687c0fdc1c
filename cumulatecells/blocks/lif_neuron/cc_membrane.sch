v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {membrane} -40 -460 0 0 0.5 0.5 {}
T {leak mirror and its gating} 360 -460 0 0 0.5 0.5 {}
T {reset} 960 -460 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=VMEM}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MLSW
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l3 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l4 sig_type=std_logic lab=ILEAK}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l5 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MLD
W=2
L=8
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l7 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l8 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MLO
W=2
L=8
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l11 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l12 sig_type=std_logic lab=VMEM}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MLCL
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l16 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MRST
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l19 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l20 sig_type=std_logic lab=VMEM}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VMEM}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=ILEAK}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=ENI}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=ENIB}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
