* delay of the firing comparator at 50 mV overdrive, INN at 1.2 V
.param vinn=1.2
.include fixture.inc

* stimulus
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 pwl(0 {vinn-0.05} 200n {vinn-0.05} 200.01n {vinn+0.05} 400n {vinn+0.05} 400.01n {vinn-0.05} 600n {vinn-0.05})

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 100p 600n

* an edge missing from its 200 ns window prints as failed, so the row shows a miss rather than
* a voided run
* both edges print under one name, so they are measured in the control block, which reads
* INN and VDD/2 from the nodes because it does not see .param values
.control
run
let threshold = v(inn)[0]
let half = v(vdd)[0] / 2
let tr = -1
let tf = -1
meas tran tr trig v(inp) val=$&threshold rise=1 targ v(out) val=$&half rise=1
meas tran tf trig v(inp) val=$&threshold fall=1 targ v(out) val=$&half fall=1
if tr > 0 & tr < 2e-7
  let tr_ns = tr * 1e9
  echo "tpd_ns = $&tr_ns"
else
  echo "tpd_ns = failed"
end
if tf > 0 & tf < 2e-7
  let tf_ns = tf * 1e9
  echo "tpd_ns = $&tf_ns"
else
  echo "tpd_ns = failed"
end
.endc
.end
