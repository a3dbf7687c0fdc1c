* delay of the firing comparator for a 1 V input step across INN
.param vinn=0.9
.include fixture.inc

* stimulus
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 pwl(0 0.4 200n 0.4 200.01n 1.4 400n 1.4 400.01n 0.4 600n 0.4)

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 100p 600n

* both edges print under one name, so they are measured in the control block, which reads
* INN and VDD/2 from the nodes because it does not see .param values
.control
run
let threshold = v(inn)[0]
let half = v(vdd)[0] / 2
meas tran tr trig v(inp) val=$&threshold rise=1 targ v(out) val=$&half rise=1
meas tran tf trig v(inp) val=$&threshold fall=1 targ v(out) val=$&half fall=1
let tr_ns = tr * 1e9
let tf_ns = tf * 1e9
echo "tpd_ns = $&tr_ns"
echo "tpd_ns = $&tf_ns"
.endc
.end
