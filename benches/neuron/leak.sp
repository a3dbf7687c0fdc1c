* neuron at IIN 25 nA, ILEAK 50 nA: no spike in 200 us, starting just below the threshold
.param iin=25n ileak=50n
.include fixture.inc
.include clamp.inc
ven en 0 {vdd}
.ic v(vmem)=0.8

.control
tran 10n 200u 0 100n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write leak.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
