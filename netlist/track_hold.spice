* Flip-around track-and-hold: column or code-32 tap onto one MIM hold capacitor,
* sampled at the hold amplifier's summing node

* The amplifier's inverting input leaves through fb and the summing node through
* sum, so that the loop-gain testbench can break the loop between them. Every
* instance joins the two.

.subckt track_hold vin c32 held track test_sel sum fb vrefl vrefh pbias en vdda vss

* path select
Xsel_inv test_sel vss vss vdda vdda col_sel sky130_fd_sc_hd__inv_1

* delay taps, about 0.15 ns a step at tt
Xd1a track vss vss vdda vdda d1a sky130_fd_sc_hd__buf_1
Xd1b d1a vss vss vdda vdda track_d1 sky130_fd_sc_hd__buf_1
Xd2a track_d1 vss vss vdda vdda d2a sky130_fd_sc_hd__buf_1
Xd2b d2a vss vss vdda vdda track_d2 sky130_fd_sc_hd__buf_1

* feedback switch drive: closes 0.15 ns after track rises, opens as track falls
* S_fb opening is the sampling instant, so it gets a gate and a driver of its
* own for an edge under 100 ps. The dummy turns on from the next inverter,
* after S_fb is off.
Xfb_nand track track_d1 vss vss vdda vdda fb_n sky130_fd_sc_hd__nand2_2
Xfb_drive fb_n vss vss vdda vdda fb_on sky130_fd_sc_hd__inv_4
Xfb_dummy_drive fb_on vss vss vdda vdda fb_dummy sky130_fd_sc_hd__inv_1

* input switch drive: closes 0.3 ns after track rises, opens 0.15 ns after it falls
Xcol_nand track_d1 track_d2 col_sel vss vss vdda vdda col_b sky130_fd_sc_hd__nand3_1
Xcol_drive col_b vss vss vdda vdda col_on sky130_fd_sc_hd__inv_2
Xtest_nand track_d1 track_d2 test_sel vss vss vdda vdda test_b sky130_fd_sc_hd__nand3_1
Xtest_drive test_b vss vss vdda vdda test_on sky130_fd_sc_hd__inv_2

* output switch drive: opens as track rises, closes once both input switch gates are low
* Timed from a delay tap instead, S_out closed while S_in was still on at tt,
* and held drove the column through the two switches (static bench,
* schematic). A longer tap left the amplifier open for 1.6 ns at ss, and held
* wandered 0.16 V away before the step (held_settling, schematic).
Xout_nor col_on test_on vss vss vdda vdda out_ready sky130_fd_sc_hd__nor2_1
Xout_and track out_ready vss vss vdda vdda out_b sky130_fd_sc_hd__nand2b_1
Xout_inv out_b vss vss vdda vdda out_on sky130_fd_sc_hd__inv_1

* hold capacitor, 0.5 pF
* The capm plate goes on sum, where parasitic capacitance lowers the feedback
* factor, and the metal 3 plate on the driven plate node.
XCh sum plate sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* feedback switch, NMOS alone at about 0.4 V, and its half-size dummy
* Its channel charge is the same for every input and on both paths, because
* both of its ends sit at the reference when it opens. In track its
* resistance and C_H add a pole-zero pair to the loop. W=4 rather than 2 gave
* the track loop 3.5 deg more at ss with low passives (buffer_loop) for
* 0.13 mV more static error at the code-63 centre (track_hold_static, ss).
Xfb held fb_on sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfb_dmy sum fb_dummy sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switches
* They open after S_fb, so their charge never reaches sum and only their
* resistance counts: W=24 keeps the NMOS under 0.2 kOhm up to 0.7 V at ss,
* so the tracking lag moves by under 0.1 ns over the range.
Xcol_n vin col_on plate vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64
Xcol_p vin col_b plate vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtest_n c32 test_on plate vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64
Xtest_p c32 test_b plate vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output switch, in the hold loop in series with C_H
Xout_n held out_on plate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xout_p held out_b plate vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference for the non-inverting input, about 0.4 V from vrefl and vrefh
* No switched capacitor touches this node, so it is the same at the sampling
* instant and at both decisions. 6 uA from the references, 80 ns with C_ref.
* 2 pF let the pair's gate kick move it by 0.05 mV between sampling and the
* fine decision at ff, 3.3 pF by 0.025 mV (held_settling, schematic).
XRref_h vrefh ref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRref_l ref vrefl vss sky130_fd_pr__res_high_po w=0.35 l=50
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

Xbuf ref fb held pbias en vdda vss hold_buffer

* wire estimates
Cw_sum sum vss 5f
Cw_plate plate vss 5f

.ends track_hold
