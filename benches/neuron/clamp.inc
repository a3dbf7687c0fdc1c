* the diode keeps VMEM below VDD + 0.6 V when a broken neuron never resets. the hold deck leaves it
* out: at 1 V of reverse bias the simulator's gmin across the junction (1e-12 S) carries about 1 pA
* into VMEM, which would offset the droop by about 0.09 mV in 100 us
dclamp vmem vdd dclamp
.model dclamp d(is=1e-18)
