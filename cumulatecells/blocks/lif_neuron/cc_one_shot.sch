v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias split} -40 -860 0 0 0.5 0.5 {}
T {each branch reaches VSS through a switch at its source, gated by ENI} -40 -800 0 0 0.3 0.3 {}
T {delay} 960 -860 0 0 0.5 0.5 {}
T {R = not D, with hysteresis: MIRNF lifts RN while R is high} 1560 -860 0 0 0.3 0.3 {}
T {state and internal enable} -40 -260 0 0 0.5 0.5 {}
T {drivers} 1560 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MBN
W=1
L=4
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MBSW
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l5 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l6 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MBC
W=1
L=4
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l10 sig_type=std_logic lab=PBN}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=SBC}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MBCS
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l13 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l14 sig_type=std_logic lab=SBC}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPD
W=2
L=2
nf=2 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l17 sig_type=std_logic lab=PBN}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l18 sig_type=std_logic lab=PBN}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPU
W=0.42
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l21 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l22 sig_type=std_logic lab=PBN}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=MPC
W=2
L=2
nf=2 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l25 sig_type=std_logic lab=PBN}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l26 sig_type=std_logic lab=CBIAS}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MPP
W=0.42
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l29 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l31 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MPCL
W=0.42
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l33 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l35 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNS
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l37 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l39 sig_type=std_logic lab=DSN}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=MNT
W=1
L=4
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l42 sig_type=std_logic lab=DSN}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l43 sig_type=std_logic lab=STN}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -360 0 0 {name=MNTS
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l159 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l160 sig_type=std_logic lab=STN}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MIRP
W=0.42
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l55 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l56 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MIRN2
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l59 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l60 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l61 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MIRN1
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l151 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l152 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=MIRNF
W=0.42
L=0.35
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l155 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l157 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MQBP1
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l63 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l64 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MQBP2
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 40 0 0 {name=l67 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 70 0 1 {name=l68 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 10 0 1 {name=l69 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 40 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MQBN1
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l71 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 20 170 0 1 {name=l72 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MQBN2
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 200 0 0 {name=l75 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 170 0 1 {name=l76 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MQP1
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l79 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l80 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MQP2
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 40 0 0 {name=l83 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 420 70 0 1 {name=l84 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 420 10 0 1 {name=l85 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 420 40 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=MQP3
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 180 0 0 {name=l87 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 210 0 1 {name=l88 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 150 0 1 {name=l89 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 420 180 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=MQN1
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 340 0 0 {name=l91 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 420 310 0 1 {name=l92 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 420 370 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 340 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=MQN2
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 340 0 0 {name=l95 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 310 0 1 {name=l96 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 370 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 340 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MQN3
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 340 0 0 {name=l99 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 820 310 0 1 {name=l100 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 370 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 340 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MEP1
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l104 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MEP2
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 40 0 0 {name=l107 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l108 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l109 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MEN1
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 200 0 0 {name=l111 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l112 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MEN2
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l115 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l116 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MEIP
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l119 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l120 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MEIN
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l123 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l124 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MQNP
W=0.84
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l127 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l128 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MQNN
W=0.42
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l131 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l132 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MSP
W=2
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l135 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l136 sig_type=std_logic lab=SPIKE}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSN
W=1
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l139 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l140 sig_type=std_logic lab=SPIKE}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MRP
W=1
L=0.35
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l143 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l144 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MRN
W=0.5
L=0.15
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l147 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l148 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=FIRE}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -300 -580 0 0 {name=p4 lab=CBIAS}
C {devices/opin.sym} -300 -540 0 0 {name=p5 lab=ENI}
C {devices/opin.sym} -300 -500 0 0 {name=p6 lab=ENIB}
C {devices/opin.sym} -300 -460 0 0 {name=p7 lab=SPIKE}
C {devices/opin.sym} -300 -420 0 0 {name=p8 lab=RST}
C {devices/iopin.sym} -300 -380 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p10 lab=VSS}
