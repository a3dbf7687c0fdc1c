* neuron disabled: VMEM set to 0.8 V with ILEAK 50 nA from a source that stays on, over 100 us; then
* EN falls 10 ns after SPIKE rises, and the spike, VMEM and the current after it are read
.param iin=0 ileak=50n mode=0
.include fixture.inc
* no clamp.inc: its diode's gmin current would offset the droop

* mode 0: EN low throughout. mode 1: EN high from 0.3 us, after an operating point with EN low,
* until SPIKE, delayed 10 ns, has risen once
bcopy spike_c 0 v = v(spike)
tdelay spike_c 0 spike_d 0 z0=1k td=10n
rdelay spike_d 0 1k
bseen 0 seen i = (v(spike_d) > {vdd/2} && v(seen) < {vdd}) ? 1m : 0
cseen seen 0 1p
ben en 0 v = {mode} > 0.5 && time > 0.3u && v(seen) < {vdd/2} ? {vdd} : 0
.ic v(vmem)=0.8 v(seen)=0

.control
tran 10n 100u 0 200n
let isupply = i(vmeas) + i(vib) + i(vil)
write hold_droop.raw v(spike) v(vmem) v(en) v(vdd) isupply

alterparam mode = 1
alterparam iin = 200n
reset
tran 0.1n 2.5u 0 2n
let isupply = i(vmeas) + i(vib) + i(vil)
write hold_cut.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
