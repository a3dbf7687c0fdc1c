v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="make views, from the schematic's pins"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {INP} -55 -45 0 0 0.15 0.15 {}
T {INN} -55 -25 0 0 0.15 0.15 {}
T {EN} -55 15 0 0 0.15 0.15 {}
T {IBIAS} -55 35 0 0 0.15 0.15 {}
T {OUT} 40 -15 0 0 0.15 0.15 {}
T {VDD} 5 -45 0 0 0.15 0.15 {}
T {VSS} 5 30 0 0 0.15 0.15 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
