* neuron static current: EN high with VMEM held at 0.5 V and ILEAK 50 nA, then EN low with VMEM at
* 0.2 V and at 0.8 V; the VDD, IBIAS and ILEAK pins
.param iin=0 ileak=50n
.include fixture.inc
.include clamp.inc
* the operating point is taken with EN low and the one-shot started at idle (the fixture's
* nodeset), and EN rises at 0.3 us
ven en 0 pwl(0 0 0.3u 0 0.3002u {vdd})
vhold vmem_h 0 0.5
rhold vmem_h vmem 1

.control
tran 1n 2u 0 20n
meas tran ivdd avg i(vmeas) from=1.5u to=2u
meas tran iib avg i(vib) from=1.5u to=2u
meas tran iil avg i(vil) from=1.5u to=2u
let iactive_ua = (ivdd + iib + iil) * 1e6
echo "iactive_ua = $&iactive_ua"

* the disabled operating points find the one-shot idle, as EN low leaves it no other state

alter ven dc = 0
alter vhold dc = 0.2
op
let idisabled_na = (i(vmeas) + i(vib) + i(vil)) * 1e9
echo "idisabled_na = $&idisabled_na"
alter vhold dc = 0.8
op
let idisabled_na = (i(vmeas) + i(vib) + i(vil)) * 1e9
echo "idisabled_na = $&idisabled_na"
.endc
.end
