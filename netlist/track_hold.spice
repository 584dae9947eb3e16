* Track-and-hold: column and code-32 sampling switches onto one MIM hold
* capacitor, followed by the hold buffer

.subckt track_hold vin c32 held track test_sel pbias en vdda vss

* path select
Xsel_inv test_sel vss vss vdda vdda col_sel sky130_fd_sc_hd__inv_1
Xcol_nand track col_sel vss vss vdda vdda col_pg sky130_fd_sc_hd__nand2_1
Xtest_nand track test_sel vss vss vdda vdda test_pg sky130_fd_sc_hd__nand2_1

* NMOS gate ramps, 5 uA into the switch gate
* With a 2 kOhm source and W=12, the channel charge of a fast edge went three
* parts in four onto C_H, and the half-size dummy left -8 mV at 0.1 V input (pedestal
* transient at tt, schematic). A linear ramp of about 4 ns lets half of it flow
* back to the source, as the dummy assumes. The switch therefore opens 1 to 3 ns
* after track falls, later at lower inputs, while the column is already settled.
Xcol_up col_ng col_pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcol_dn col_ng col_pg col_lim vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcol_lim col_lim nramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtest_up test_ng test_pg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtest_dn test_ng test_pg test_lim vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtest_lim test_lim nramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp bias, one 20 uA buffer unit
Xramp_src nramp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xramp_ref nramp nramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy timing
* The dummies turn on 3.3 to 4.1 ns after track falls (tt, ss, ff, schematic),
* once the switch is off even at 0.1 V input, so that their charge comes from C_H.
Xcol_dinv col_ng vss vss vdda vdda col_d0 sky130_fd_sc_hd__inv_1
Xcol_delay col_d0 vss vss vdda vdda col_dn sky130_fd_sc_hd__dlygate4sd3_1
Xcol_dpinv col_dn vss vss vdda vdda col_dp sky130_fd_sc_hd__inv_1
Xtest_dinv test_ng vss vss vdda vdda test_d0 sky130_fd_sc_hd__inv_1
Xtest_delay test_d0 vss vss vdda vdda test_dn sky130_fd_sc_hd__dlygate4sd3_1
Xtest_dpinv test_dn vss vss vdda vdda test_dp sky130_fd_sc_hd__inv_1

* sampling switches
* The NMOS alone sets the time constant, 0.75 kOhm at 0.7 V input (operating
* point at ss, -10 C, schematic). W=6 rather than 12 halves the injected charge.
Xcol_n vin col_ng hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcol_p vin col_pg hold vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtest_n c32 test_ng hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtest_p c32 test_pg hold vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* half-size dummies
Xcol_dmn hold col_dn hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcol_dmp hold col_dp hold vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtest_dmn hold test_dn hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtest_dmp hold test_dp hold vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold capacitor, 0.5 pF, bottom plate on vss
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

Xbuf hold held pbias en vdda vss hold_buffer

* wire estimate
Cw_hold hold vss 5f

.ends track_hold
