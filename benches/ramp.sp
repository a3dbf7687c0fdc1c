* trip points of the firing comparator on a slow up-and-down ramp
.param slope=1250
.param vinn=0.9
.include fixture.inc

* 1 us at the bottom, then up and down: at the slope within 40 mV of INN, where every trip of the
* block lies, and ten times as fast beyond, where only a faulty copy trips
.param fast={10*slope}
ven en 0 {vdd}
vinn inn 0 {vinn}
vinp inp 0 pwl(0 {vinn-0.08} 1e-6 {vinn-0.08} {1e-6+0.04/fast} {vinn-0.04}
+ {1e-6+0.04/fast+0.08/slope} {vinn+0.04} {1e-6+0.08/fast+0.08/slope} {vinn+0.08}
+ {1e-6+0.12/fast+0.08/slope} {vinn+0.04} {1e-6+0.12/fast+0.16/slope} {vinn-0.04}
+ {1e-6+0.16/fast+0.16/slope} {vinn-0.08})

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

* the slow part of the ramp moves 0.08 mV in one maximum step, whatever the slope
.tran 1n {1e-6+0.16/fast+0.16/slope} 0 {8e-5/slope}

.meas tran vtrip_up find v(inp) when v(out)='vdd/2' rise=1
.meas tran vtrip_dn find v(inp) when v(out)='vdd/2' fall=1
.meas tran trip_up_mv param='(vtrip_up-vinn)*1e3'
.meas tran trip_dn_mv param='(vtrip_dn-vinn)*1e3'
.meas tran offset_mv param='(trip_up_mv+trip_dn_mv)/2'
.meas tran hyst_mv param='trip_up_mv-trip_dn_mv'

* quit ends the run after the write, because ngspice in batch mode would otherwise run the
* transient a second time for the .meas lines, and the param measures then fail
.control
run
write ramp.raw v(inp) v(inn) v(out) v(vdd)
quit
.endc
.end
