* neuron at IIN 100 nA, ILEAK 50 nA: rate
.param iin=100n ileak=50n
.include fixture.inc
.include clamp.inc
* the operating point is taken with EN low and the one-shot started at idle (the fixture's
* nodeset), and EN rises at 0.3 us
ven en 0 pwl(0 0 0.3u 0 0.3002u {vdd})
* VMEM starts 0.1 V below VTH, so that 100 nA leaves it about 70 mV below VTH when EN rises, clear
* of every trip point while the comparator wakes
.ic v(vmem)=0.8

.control
tran 1n 26u 0 200n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write leak50.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
