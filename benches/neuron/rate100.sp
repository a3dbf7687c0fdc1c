* neuron at IIN 100 nA, ILEAK 0: rate, spike width and energy a spike
.param iin=100n ileak=0
.include fixture.inc
* the operating point is taken with EN low, where the one-shot has one state, and EN rises at 0.3 us
ven en 0 pwl(0 0 0.3u 0 0.3002u {vdd})
* VMEM starts below the lowest lower trip point
.ic v(vmem)=0.85

.control
tran 1n 15u 0 100n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write rate100.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
