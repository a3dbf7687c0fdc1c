* supplies, meters and references shared by the neuron's benches
* the current rows count the VDD pin (vmeas) and what flows into IBIAS (vib) and ILEAK (vil). the
* input current into VMEM comes from VDD through vin, so the energy counts it too. the reference
* mirrors run from a supply of their own, so no figure counts their diode branches
.param vth=0.9
* gear integration, and a 0.1 GHz tone on a bench node of its own while VMEM is within window (10 mV)
* of VTH, while SPIKE is up, and for about 90 ns after EN changes, while the comparator and the bias
* split wake or stop. the tone holds the time step near 1 ns there; with steps of 5 ns the one-shot's
* latch was left set or fired twice in some mismatch samples, the trapezoidal rule rang on its nodes,
* and large steps across EN's rise read a runt on FIRE that left the latch half set. the neuron never
* sees the tone
.option method=gear
.param window=0.010
btone tone 0 v = (v(vmem) > {vth - window} || v(spike) > 0.05 || abs(v(en) - v(en_lag)) > 0.1) ? sin(6.2832e8 * time) : 0
* EN through 30 ns
ben_lag en_lag_s 0 v = v(en)
ren_lag en_lag_s en_lag 30k
cen_lag en_lag 0 1p
rtone tone tone_c 1k
ctone tone_c 0 1p

* time that SPIKE has spent above VDD / 2 since the run began, in us as volts on a bench node of its
* own, for the decks' stop conditions: a neuron that fires again every spike runs it up fast
bhigh 0 high i = time > 0 && v(spike) > {vdd / 2} ? 1u : 0
chigh high 0 1p
rhigh high 0 1T

vdd vdd 0 {vdd}
vmeas vdd vddb 0
vib ibias_m ibias 0
vil ileak_m ileak 0
vin vdd vin_s 0
vref vref 0 {vdd}
vvth vth 0 {vth}

* bias reference, 1.25 uA. both reference mirrors are large, so that their own mismatch adds
* little to that of the neuron in the mismatch samples
XBD nb nb vref vref sky130_fd_pr__pfet_01v8 L=4 W=20
ibref nb 0 1.25u
XBO ibias_m nb vref vref sky130_fd_pr__pfet_01v8 L=4 W=20

* leak reference, on whatever EN does
XLD nl nl vref vref sky130_fd_pr__pfet_01v8 L=4 W=20
ilref nl 0 {ileak}
XLO ileak_m nl vref vref sky130_fd_pr__pfet_01v8 L=4 W=20

* input current. every deck but hold adds clamp.inc
iin vin_s vmem dc {iin}

xdut vmem vth ileak ibias en spike vddb 0 lif_neuron
* the one-shot's delay node and state start their operating point at idle. Its loop through D, R
* and Q has an unstable point at mid-supply, which the operating point found at sf_hot and in a
* mismatch sample at tt_hot; the transient then fired a spike at 0 s and reset VMEM. the names are
* those of the schematic and of the extracted netlist, and ngspice warns of the one it lacks
.nodeset v(xdut.xo.d)=1.8 v(xdut.xo.q)=0 v(xdut.xo_d)=1.8 v(xdut.xo_q)=0
cspike spike 0 50f
