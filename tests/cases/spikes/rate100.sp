* spikes post script on a raw file written by ngspice
* a 1 us spike train, 100 ns above VDD/2, and 1.8 uA drawn through r1, saved every 20 ns
.option interp
vdd vdd 0 1.8
vspike spike 0 pulse(0 1.8 0.5u 1n 1n 100n 1u)
ven en 0 1.8
r1 vdd 0 1meg
r2 spike vmem 1k
c1 vmem 0 1p
.control
tran 20n 4.2u
let isupply = -i(vdd)
write rate100.raw v(spike) v(vmem) v(en) v(vdd) isupply
quit
.endc
.end
