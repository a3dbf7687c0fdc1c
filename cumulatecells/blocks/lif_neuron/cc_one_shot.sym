v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=FIRE dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=CBIAS dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=ENI dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=ENIB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=SPIKE dir=out}
B 5 77.5 17.5 82.5 22.5 {name=RST dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {FIRE} -55 -45 0 0 0.15 0.15 {}
T {EN} -55 -25 0 0 0.15 0.15 {}
T {IBIAS} -55 -5 0 0 0.15 0.15 {}
T {CBIAS} 20 -65 0 0 0.15 0.15 {}
T {ENI} 20 -45 0 0 0.15 0.15 {}
T {ENIB} 20 -25 0 0 0.15 0.15 {}
T {SPIKE} 20 -5 0 0 0.15 0.15 {}
T {RST} 20 15 0 0 0.15 0.15 {}
T {VDD} 5 -85 0 0 0.15 0.15 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
T {@name} -60 -130 0 0 0.2 0.2 {}
T {@symname} -60 115 0 0 0.2 0.2 {}
