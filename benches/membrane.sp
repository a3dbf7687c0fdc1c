* membrane cell: leak copy ratio, VMEM leakage with everything off, reset from 0.95 V with 1 uA in
.param vreset0=0.95 trst=20n

vdd vdd 0 {vdd}
ven eni 0 {vdd}
venb enib 0 0
vrst rst 0 0
vvm vmem 0 0.5
il vdd ilk dc 50n
xdut vmem ilk rst eni enib 0 cc_membrane

* leak source that stays on while the cell is off, a pmos mirror of 50 nA
XLD nd nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2
iref nd 0 50n
XLO ilk_off nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2
xoff vmem_off ilk_off 0 0 vdd 0 cc_membrane
vvm_off vmem_off 0 0.8

* reset: 1 uA into VMEM, RST high for trst from 10 ns
xrst vmem_r 0 rst_r vdd 0 0 cc_membrane
iin 0 vmem_r dc 0 pwl(0 0 1p 1u)
vrst_r rst_r 0 pwl(0 0 10n 0 10.2n {vdd} {10.2n+trst} {vdd} {10.4n+trst} 0)
.ic v(vmem_r)={vreset0}

.control
* copy ratio at three leak currents and three VMEM levels
foreach ileak 10n 50n 100n
  foreach level 0.1 0.5 0.9
    alter il dc = $ileak
    alter vvm dc = $level
    op
    let ratio = -i(vvm) / $ileak
    echo "copy_ratio = $&ratio"
  end
end

* everything off at 0.8 V; the other two instances draw nothing from vmem_off
op
let leak_pa = -i(vvm_off) * 1e12
echo "vmem_leak_pa = $&leak_pa"

tran 0.05n 60n uic
meas tran vend find v(vmem_r) when v(rst_r)=0.9 fall=1
let reset_mv = vend * 1000
echo "reset_mv = $&reset_mv"
.endc
.end
