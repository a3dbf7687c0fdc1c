v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp} -40 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MLP
W=1.2
L=1.1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MLN
W=1.2
L=1.1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l6 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MUP1
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l10 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MUP2
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l14 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MINP
W=8
L=1
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MINN
W=8
L=1
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l22 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l23 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTAIL
W=1
L=2
nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {decision} 960 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MCPX
W=1.2
L=1.1
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l29 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MCPY
W=1.2
L=1.1
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l33 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MDX
W=0.42
L=1.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l38 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MKX
W=0.59
L=1.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MKY
W=0.59
L=1.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l46 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MDY
W=0.42
L=1.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l50 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MCLX
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 200 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l54 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MCLY
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l58 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output stage} 1960 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPM
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l61 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l62 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPZ
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l65 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l66 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MUPM
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l69 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l70 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MOX
W=0.84
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l74 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l75 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MOY
W=0.84
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l77 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l78 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l79 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MTO
W=1
L=2
nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l82 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MCLZ
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l86 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {driver} 2760 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MI1P
W=0.84
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l89 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l90 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MI2P
W=2
L=0.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l93 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l94 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MI1N
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l97 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l98 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MI2N
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l101 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {bias and enable} 3360 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MENP
W=0.84
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l105 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l106 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -100 0 0 {name=MENN
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l109 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l110 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MREF
W=1
L=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l113 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l114 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MSWR
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l117 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l118 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l119 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MCLB
W=0.42
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l121 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l122 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=VSS}
