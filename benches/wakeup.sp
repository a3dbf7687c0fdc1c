* wake-up of the firing comparator, and re-enable after a firing
.param vinn=0.9
.include fixture.inc

* disabled from the start, enabled at 1 us, off for 100 ns at 3 us while INP drops
vinn inn 0 {vinn}
ven en 0 pwl(0 0 1u 0 1.00001u {vdd} 3u {vdd} 3.00001u 0 3.1u 0 3.10001u {vdd})
vinp inp 0 pwl(0 {vinn+0.05} 3.05u {vinn+0.05} 3.05001u {vinn-0.05})

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

.tran 10p 4.1u 0 1n

.meas tran twake trig v(en) val='vdd/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran twake_ns param='twake*1e9'
.meas tran false_fire_v max v(out) from=3.1u to=4.1u
.end
