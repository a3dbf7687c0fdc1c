* one-shot and bias split: spike width, copy into the comparator's bias, static current, and a spike
* that EN cuts into
vdd vdd 0 {vdd}
vmeas vdd vddb 0
vmeasc vdd vddc 0
vib ibias_m ibias 0
vcopy cbias cbias_m 0

* bias reference, a pmos mirror of 1.25 uA
XPD nd nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2
ibref nd 0 1.25u
XPO ibias_m nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2

* FIRE pulses of 10 ns at 1 us and 1.5 us; EN falls 10 ns into the second spike
vfire fire 0 pwl(0 0 1u 0 1.0002u {vdd} 1.0102u {vdd} 1.0104u 0 1.5u 0 1.5002u {vdd} 1.5102u {vdd} 1.5104u 0)
ven en 0 pwl(0 {vdd} 1.51u {vdd} 1.5102u 0)

xdut fire en ibias cbias eni enib spike rst vddb 0 cc_one_shot
cl spike 0 50f
* the comparator takes the copy, its output held low
xfc inp inn eni cbias_m out vddc 0 firing_comparator
vinp inp 0 0.8
vinn inn 0 0.9

.tran 0.5n 3u

.control
run
meas tran icopy avg i(vcopy) from=0.8u to=0.98u
meas tran iin avg i(vib) from=0.8u to=0.98u
meas tran ivdd avg i(vmeas) from=0.8u to=0.98u
meas tran ivddc avg i(vmeasc) from=0.8u to=0.98u
let copy_ua = icopy * 1e6
let copy_ratio = icopy / iin
* the one-shot's own current counts its IBIAS pin; the copy it sources is the comparator's
let ishot_ua = (ivdd + iin) * 1e6
let icomparator_ua = (ivddc + icopy) * 1e6
echo "copy_ua = $&copy_ua"
echo "copy_ratio = $&copy_ratio"
echo "ishot_ua = $&ishot_ua"
echo "icomparator_ua = $&icomparator_ua"

meas tran rise1 when v(spike)=0.9 rise=1
meas tran fall1 when v(spike)=0.9 fall=1
meas tran rrise1 when v(rst)=0.9 rise=1
meas tran rfall1 when v(rst)=0.9 fall=1
meas tran delay1 when v(spike)=0.9 rise=1
let tspike_ns = (fall1 - rise1) * 1e9
let trst_ns = (rfall1 - rrise1) * 1e9
let tfire_ns = (delay1 - 1.0001u) * 1e9
echo "tspike_ns = $&tspike_ns"
echo "trst_ns = $&trst_ns"
echo "tfire_ns = $&tfire_ns"

* the spike that EN cuts into, and the current from 1 us after it
meas tran rise2 when v(spike)=0.9 rise=2
meas tran fall2 when v(spike)=0.9 fall=2
let tcut_ns = (fall2 - rise2) * 1e9
echo "tcut_ns = $&tcut_ns"
meas tran ivdd_after avg i(vmeas) from=2.6u to=3u
meas tran ivddc_after avg i(vmeasc) from=2.6u to=3u
meas tran iib_after avg i(vib) from=2.6u to=3u
let iafter_na = (ivdd_after + ivddc_after + iib_after) * 1e9
echo "iafter_na = $&iafter_na"
meas tran eni_after find v(eni) at=3u
echo "eni_after_v = $&eni_after"

* settled disabled state
alter vfire dc = 0
alter ven dc = 0
op
let idisabled_na = (i(vmeas) + i(vmeasc) + i(vib)) * 1e9
echo "idisabled_na = $&idisabled_na"
.endc
.end
