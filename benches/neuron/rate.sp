* neuron at IIN 10 nA, 100 nA and 1 uA, ILEAK 0: rates, their ratios, and VMEM at the end of every
* spike of the 1 uA run
.param iin=100n ileak=0
.include fixture.inc
.include clamp.inc
* the operating point is taken with EN low and the one-shot started at idle (the fixture's
* nodeset), and EN rises at 0.3 us
ven en 0 pwl(0 0 0.3u 0 0.3002u {vdd})
* VMEM starts 0.1 V below VTH, so that 100 nA leaves it about 70 mV below VTH when EN rises, clear
* of every trip point while the comparator wakes
.ic v(vmem)=0.8

.control
* a neuron whose reset is broken drives VMEM up to VDD and fires again every spike, with steps of
* a fraction of a nanosecond. the 10 nA and 100 nA runs stop once SPIKE has been high for 0.35 us in
* all, which the three spikes at most that fit the 100 nA run, each of the widest width that
* spike_width admits, do not reach, or when VMEM passes 1.0 V, well above any trip point. the 1 uA
* run stops at 1.3 V, as VMEM climbs to about 1.2 V there before EN rises. the figures stay finite.
* reset takes the stops away, so they are set after it
* at 10 nA VMEM takes 1 us to cross 10 mV, so the tone starts at VTH there. the rate bench runs at
* the corners only, where the upper trip point lies at least half the least hysteresis above VTH
alterparam window = 0
reset
stop when v(high) > 0.35
stop when v(vmem) > 1.0
alter iin dc = 10n
tran 1n 130u 0 100n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write rate_10n.raw v(spike) v(vmem) v(en) v(vdd) isupply
alterparam window = 0.010
reset
stop when v(high) > 0.35
stop when v(vmem) > 1.0
alter iin dc = 100n
tran 1n 15u 0 50n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write rate_100n.raw v(spike) v(vmem) v(en) v(vdd) isupply
delete all
stop when v(vmem) > 1.3
alter iin dc = 1u
tran 0.1n 6u 0 20n
let isupply = i(vmeas) + i(vib) + i(vil) + i(vin)
write rate_1u.raw v(spike) v(vmem) v(en) v(vdd) isupply
.endc
.end
