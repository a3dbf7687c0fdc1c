* delay of the firing comparator at 50 mV overdrive
.param vinn=0.9

* supplies and meters
vdd vdd 0 {vdd}
vbs vbsup 0 {vdd}
vmeas vdd vddb 0
vib ibias_m ibias 0

* bias reference
XPD nd nd vbsup vbsup sky130_fd_pr__pfet_01v8 L=2 W=2
ibref nd 0 1.25u
XPO ibias_m nd vbsup vbsup sky130_fd_pr__pfet_01v8 L=2 W=2

* stimulus
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 pwl(0 {vinn-0.05} 200n {vinn-0.05} 200.01n {vinn+0.05} 400n {vinn+0.05} 400.01n {vinn-0.05} 600n {vinn-0.05})

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 100p 600n

.meas tran tr trig v(inp) val='vinn' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran tf trig v(inp) val='vinn' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran tpd_rise_ns param='tr*1e9'
.meas tran tpd_fall_ns param='tf*1e9'
.end
