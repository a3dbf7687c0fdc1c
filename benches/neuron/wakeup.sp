* neuron wake-up: EN rises at 1 us from a settled disabled state with VMEM at VTH + 50 mV
.param iin=0 ileak=0
.include fixture.inc
.include clamp.inc
ven en 0 pwl(0 0 1u 0 1.0002u {vdd})
.ic v(vmem)={vth+0.05}

.control
tran 0.1n 2u 0 2n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write wakeup.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
