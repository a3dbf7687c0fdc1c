* supplies, meters and bias reference shared by the firing comparator's benches
* the supply figures are the vdd pin (vmeas) plus what flows into ibias (vib). the bias
* source's own supply follows vdd unless a run sets vsource
.param vsource={vdd}
.include wiring.inc

* supplies and meters
vdd vdd 0 {vdd}
vbs vbsup 0 {vsource}
vmeas vdd vddb 0
vib ibias_m ibias 0

* bias reference
XPD nd nd vbsup vbsup sky130_fd_pr__pfet_01v8 L=2 W=2
ibref nd 0 1.25u
XPO ibias_m nd vbsup vbsup sky130_fd_pr__pfet_01v8 L=2 W=2
