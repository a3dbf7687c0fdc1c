* one-shot at power-up: VDD ramps from 0 with EN low and every node at 0 V; SPIKE, RST and the
* internal enable must stay low
.param tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vib ibias_m ibias 0
XPD nd nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2
ibref nd 0 1.25u
XPO ibias_m nd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2

ven en 0 0
vfire fire 0 0
xdut fire en ibias cbias eni enib spike rst vdd 0 cc_one_shot
cl spike 0 50f
xfc inp inn eni cbias out vdd 0 firing_comparator
vinp inp 0 0.8
vinn inn 0 0.9

.control
foreach ramp 1e-6 1e-4
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 2e-6
  let step = $ramp / 1000
  tran $&step $&tstop 0 uic
  meas tran spike_max max v(spike)
  meas tran rst_max max v(rst)
  meas tran eni_max max v(eni)
  let tend = $&tstop - $&step
  meas tran q_end find v(xdut.q) at=$&tend
  echo "spike_peak_v = $&spike_max"
  echo "rst_peak_v = $&rst_max"
  echo "eni_peak_v = $&eni_max"
  echo "state_end_v = $&q_end"
end
.endc
.end
