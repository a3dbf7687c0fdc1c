v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 60 -40 80 -40 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 70 0 90 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VMEM dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ILEAK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RST dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ENI dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ENIB dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VMEM} 25 -45 0 0 0.15 0.15 {}
T {ILEAK} -55 -45 0 0 0.15 0.15 {}
T {RST} -55 -25 0 0 0.15 0.15 {}
T {ENI} -55 -5 0 0 0.15 0.15 {}
T {ENIB} -55 15 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
