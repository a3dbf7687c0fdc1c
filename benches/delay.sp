* delay of the firing comparator at 50 mV overdrive
.param vinn=0.9
.include fixture.inc

* stimulus
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 pwl(0 {vinn-0.05} 200n {vinn-0.05} 200.01n {vinn+0.05} 400n {vinn+0.05} 400.01n {vinn-0.05} 600n {vinn-0.05})

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 100p 600n

* an edge missing from its 200 ns window prints as failed, so a supply sweep shows where the
* block stops switching rather than a voided run. the control block reads INN and VDD/2 from
* the nodes because it does not see .param values
.control
run
write delay.raw v(inp) v(inn) v(out) v(vdd)
let threshold = v(inn)[0]
let half = v(vdd)[0] / 2
let tr = -1
let tf = -1
meas tran tr trig v(inp) val=$&threshold rise=1 targ v(out) val=$&half rise=1
meas tran tf trig v(inp) val=$&threshold fall=1 targ v(out) val=$&half fall=1
if tr > 0 & tr < 2e-7
  let tr_ns = tr * 1e9
  echo "tpd_rise_ns = $&tr_ns"
else
  echo "tpd_rise_ns = failed"
end
if tf > 0 & tf < 2e-7
  let tf_ns = tf * 1e9
  echo "tpd_fall_ns = $&tf_ns"
else
  echo "tpd_fall_ns = failed"
end
* the current that the bias source delivers into IBIAS before the first step, and the pin's
* voltage, which show whether the source still holds its 1.25 uA at a low supply
meas tran ibias_avg avg i(vib) from=100n to=190n
meas tran vibias_avg avg v(ibias) from=100n to=190n
let ibias_ua = ibias_avg * 1e6
echo "ibias_ua = $&ibias_ua"
echo "vibias_v = $&vibias_avg"
.endc
.end
