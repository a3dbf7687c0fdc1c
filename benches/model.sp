* one stimulus for the firing comparator and its behavioural model: a slow ramp up and down,
* 50 mV steps both ways, and an enable pulse with INP above INN
.param slope=1250
.param vinn=0.9
.include fixture.inc

* a ramp from 1 us to 257 us at the ramp bench's slope, 0.02 mV a step; INP at INN - 50 mV from 258 us, stepping up and down
* 200 ns apart as in delay.sp, and up again at 259 us; EN low from 260 us to 262 us
vinn inn 0 {vinn}
vinp inp 0 pwl(0 {vinn-0.08} 1u {vinn-0.08} {1e-6+0.16/slope} {vinn+0.08} {1e-6+0.32/slope} {vinn-0.08}
+ 258u {vinn-0.08} 258.00001u {vinn-0.05} 258.2u {vinn-0.05} 258.20001u {vinn+0.05}
+ 258.4u {vinn+0.05} 258.40001u {vinn-0.05} 259u {vinn-0.05} 259.00001u {vinn+0.05} 263u {vinn+0.05})
ven en 0 pwl(0 {vdd} 260u {vdd} 260.00001u 0 262u 0 262.00001u {vdd} 263u {vdd})

* ngspice steps onto every edge of a source, so pulses on nodes of their own keep the time step at
* 50 ps for 20 ns after each step and 10 ns after EN falls, and at 100 ps for 80 ns after EN rises,
* where the ramp's 16 ns would not resolve a delay
vfine1 fine1 0 pulse(0 1 258.2u 1p 1p 49p 100p 200)
vfine2 fine2 0 pulse(0 1 258.4u 1p 1p 49p 100p 200)
vfine3 fine3 0 pulse(0 1 259u 1p 1p 49p 100p 200)
vfine4 fine4 0 pulse(0 1 260u 1p 1p 49p 100p 100)
vfine5 fine5 0 pulse(0 1 262u 1p 1p 99p 200p 400)

xdut inp inn en ibias out vddb 0 firing_comparator
cl out 0 50f

* the ramp moves 0.02 mV in one maximum step
.tran 1n 263u 0 {2e-5/slope}

.meas tran vtrip_up find v(inp) when v(out)='vdd/2' rise=1
.meas tran vtrip_dn find v(inp) when v(out)='vdd/2' fall=1

* quit ends the run after the write, because ngspice in batch mode would run the transient again
* for the .meas lines
.control
run
write model.raw v(inp) v(inn) v(en) v(out) v(vdd)
quit
.endc
.end
