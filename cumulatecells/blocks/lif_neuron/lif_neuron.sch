v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {firing comparator, ibias 10 uA, point e1} -100 -360 0 0 0.4 0.4 {}
T {membrane} 300 -360 0 0 0.4 0.4 {}
T {one-shot and bias split} -100 40 0 0 0.4 0.4 {}
C {../firing_comparator/firing_comparator.sym} 0 -200 0 0 {name=xfc}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l1 sig_type=std_logic lab=VMEM}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l2 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l3 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l4 sig_type=std_logic lab=CBIAS}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l5 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {cc_membrane.sym} 400 -200 0 0 {name=xm}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l8 sig_type=std_logic lab=VMEM}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l9 sig_type=std_logic lab=ILEAK}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l10 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l11 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l12 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {cc_one_shot.sym} 0 200 0 0 {name=xo}
C {devices/lab_pin.sym} -80 160 0 0 {name=l14 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} -80 180 0 0 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -80 200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 80 140 0 1 {name=l17 sig_type=std_logic lab=CBIAS}
C {devices/lab_pin.sym} 80 160 0 1 {name=l18 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 80 180 0 1 {name=l19 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 80 200 0 1 {name=l20 sig_type=std_logic lab=SPIKE}
C {devices/lab_pin.sym} 80 220 0 1 {name=l21 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 0 90 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 310 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VMEM}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=VTH}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=ILEAK}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=SPIKE}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
