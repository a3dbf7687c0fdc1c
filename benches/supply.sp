* static supply current of the firing comparator, enabled and disabled
.param vinn=0.9
.include fixture.inc

* enabled levels in rising order, so that OUT is low below INN and high above it
* the dc value of vinp is for the disabled operating points
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 dc {vinn+0.05} pwl(0 0.4 3u 0.4 3.01u {vinn-0.05} 6u {vinn-0.05} 6.01u {vinn+0.05}
+ 9u {vinn+0.05} 9.01u 1.4 12u 1.4)

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 1n 12u 0 10n

.control
run
let isupply = i(vmeas) + i(vib)

* enabled, last microsecond of each level
meas tran isteer_low avg isupply from=2u to=2.99u
meas tran ibelow avg isupply from=5u to=5.99u
meas tran iabove avg isupply from=8u to=8.99u
meas tran isteer_high avg isupply from=11u to=11.99u
let iabove_ua = iabove * 1e6
let ibelow_ua = ibelow * 1e6
let isteer_low_ua = isteer_low * 1e6
let isteer_high_ua = isteer_high * 1e6
echo "iactive_ua = $&iabove_ua"
echo "iactive_ua = $&ibelow_ua"
echo "iactive_ua = $&isteer_low_ua"
echo "iactive_ua = $&isteer_high_ua"

* disabled operating points
* the tail nodes float once EN falls and take tens of microseconds or more to leak back at
* cold, so a transient window would read their recovery current. the operating point is the
* settled state
alter ven dc = 0
op
let ioff_above_na = (i(vmeas) + i(vib)) * 1e9
echo "idisabled_na = $&ioff_above_na"
echo "vibias_dis_v = $&v(ibias)"

let vbelow = v(inn) - 0.05
alter vinp dc = $&vbelow
op
let ioff_below_na = (i(vmeas) + i(vib)) * 1e9
echo "idisabled_na = $&ioff_below_na"
echo "vibias_dis_v = $&v(ibias)"
.endc
.end
