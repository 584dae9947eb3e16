Comparator noise stored by the auto-zero loop, an estimate from .noise for the model
.include ../netlist/comparator.spice

Vdda vdda 0 {vdd}

* bias diode fed by the bench current
Ibias vdda nbias 10u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* auto-zero on T32: plate on its line, feedback switches closed, latch in reset
Vline line 0 0.4 ac 1
Vheld held 0 0.4
Vaz_b az_b 0 0
Vtap_on tap_on 0 {vdd}
Vheld_on held_on 0 0
Vstrobe strobe 0 0

Xdut line held az_b tap_on held_on strobe out gate_a gate_b gate_a gate_b nbias vdda 0 comparator
Cout out 0 5f

* The gates carry what the capacitors keep when the feedback opens. The preamplifier adds about as
* much again in the compare phase, so the model takes sqrt(2) times the stored noise.
.noise v(gate_a, gate_b) Vline dec 20 1k 100G

.control
op
let comparator_ma = -1e3 * i(vdda) - 0.01
echo "comparator_ma = $&comparator_ma"
run
setplot noise2
let stored_noise_mv = 1e3 * onoise_total
let noise_mv = sqrt(2) * stored_noise_mv
echo "stored_noise_mv = $&stored_noise_mv"
echo "noise_mv = $&noise_mv"
quit
.endc
.end
