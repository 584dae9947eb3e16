Auto-zero loop gain of the comparator preamplifier
.include ../netlist/comparator.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* bias diode fed by the bench current
Ibias vdda nbias 10u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* fine tap path: ladder Thevenin resistance at mid-scale and a closed multiplexer switch
Vtap tap 0 0.4
Xladder tap ladder_out 0 sky130_fd_pr__res_high_po w=1.41 l=2.9
Xmux_n ladder_out vdda line 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmux_p ladder_out 0 line vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
Cline line 0 10f

* hold buffer output
Vheld held_source 0 0.4
Rheld held_source held 300

* auto-zero on the tap, held switch open, latch in reset
Vaz_b az_b_source 0 0
Vtap_on tap_on_source 0 {vdd}
Vheld_on held_on_source 0 0
Vstrobe strobe_source 0 0
Raz_b az_b_source az_b 200
Rtap_on tap_on_source tap_on 200
Rheld_on held_on_source held_on 200
Rstrobe strobe_source strobe 200

Xdut line held az_b tap_on held_on strobe out fb_a fb_b gate_a gate_b nbias vdda 0 comparator
* encoder input
Xload out vddd 0 0 vddd vddd load_out sky130_fd_sc_hd__nand2_1

* Loop break on both sides, driven in antiphase for the differential loop.
* Each side is a 0 V source in series and a 0 A current source, for Tian's
* double injection.
Vprobe_a fb_a gate_a dc 0 ac 1
Iprobe_a 0 fb_a dc 0 ac 0
Vprobe_b fb_b gate_b dc 0 ac 1 180
Iprobe_b 0 fb_b dc 0 ac 0 180

.control
save fb_a i(Vprobe_a)

* voltage injection
ac dec 40 100k 100g
let vx1 = v(fb_a)
let ix1 = i(Vprobe_a)

* current injection
alter @Vprobe_a[acmag] = 0
alter @Vprobe_b[acmag] = 0
alter @Iprobe_a[acmag] = 1
alter @Iprobe_b[acmag] = 1
ac dec 40 100k 100g
let vx2 = v(fb_a)
let ix2 = i(Vprobe_a)

* loop gain, positive at low frequency for negative feedback
let gain = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find gain_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let loop_gain_db = gain_db[0]
let unity_gain_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
