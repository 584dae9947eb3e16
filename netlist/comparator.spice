* Reference-sampling comparator
* The auto-zero feedback leaves the cell through fb_a and fb_b and comes back
* through gate_a and gate_b, so that the loop-gain testbench can break it. Each
* instance joins fb_a to gate_a and fb_b to gate_b on its own nets. az_b and
* strobe come buffered from the phase drivers, one driver for a bank.

.subckt comparator line held az_b tap_on held_on strobe out fb_a fb_b gate_a gate_b nbias vdda vss

* input plate switches
* NMOS alone, since line and held stay below 0.7 V where the PMOS is off.
* Xtap and the multiplexer switch in series set the fine auto-zero residue at
* the top of the range. Xtap at W=6 is 0.69 kOhm at 0.7 V against 2.6 kOhm at
* W=2 (DC sweep, ss, schematic), and with the multiplexer at W=4 the fine-bank
* run left 0.21 mV at 30 ns at ss instead of 0.66 mV. The wider path raised
* the systematic offset at ss from 0.16 to 0.47 mV (comparator_offset), and
* W=6 in both switches gave 0.91 mV, so neither is wider.
Xtap plate_a tap_on line vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xheld plate_a held_on held vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling capacitors, 99 fF, bottom plate on the driven side
Xcap_a gate_a plate_a sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcap_b gate_b plate_b sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* Plate B reaches vss through a copy of the tap switch and about 1.4 kOhm, so
* that it looks like plate A on its tap path while the feedback switches open.
* With plate B tied straight to vss the charge split unevenly and left 0.3 to
* 1.1 mV of systematic offset at ff (comparator_offset, schematic).
* With W=4 switches the resistor's length moved the systematic offset by
* 0.06 mV at most (2.5 to 7 um, comparator_offset, tt, ss and ff), so it stays.
Xreplica plate_b vdda replica vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xreplica_r replica vss vss sky130_fd_pr__res_high_po w=1.41 l=5

* auto-zero feedback switches
* PMOS alone, since the loop holds the gates at 1.07 V (ss) to 1.34 V (ff),
* where the NMOS is off (operating point, schematic). W=2 keeps the injected
* charge small.
Xfb_a drain_a az_b fb_a vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfb_b drain_b az_b fb_b vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, weak inversion at 29 uA
Xpair_a casc_a gate_a source vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpair_b casc_b gate_b source vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* cascodes on vdda keep the Miller capacitance off the floating gates
* (0.19 to 0.22 V across them at the three corners, operating point, schematic)
Xcasc_a drain_a vdda casc_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xcasc_b drain_b vdda casc_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* loads, 21 kOhm, for a gain of 11.5 (autozero_loop, schematic, tt)
Xload_a vdda drain_a vss sky130_fd_pr__res_high_po w=0.35 l=20
Xload_b vdda drain_b vss sky130_fd_pr__res_high_po w=0.35 l=20

* tail, six units of the bias diode (58 uA)
Xtail1 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail2 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail3 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail4 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail5 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xtail6 source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Second stage outside the auto-zero loop, one bias unit (10 uA). It takes the
* latch kickback off the first stage and divides the latch offset by its gain
* of 4 to 5 (transient, schematic, all corners). Its own offset is divided by
* the first-stage gain.
Xamp_a stage2_a drain_a source2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xamp_b stage2_b drain_b source2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xload2_a vdda stage2_a vss sky130_fd_pr__res_high_po w=0.35 l=48
Xload2_b vdda stage2_b vss sky130_fd_pr__res_high_po w=0.35 l=48
Xstage2_tail source2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* StrongARM latch
* NMOS input, since the second stage sits at 1.45 V (ss) to 1.68 V (ff).
* The input pair sets most of its 5 mV offset sigma (12 mismatch samples of
* the latch alone, tt, schematic), about 0.13 mV at the comparator input.
Xsa_tail sa_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsa_in_a sa_x_a stage2_a sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsa_in_b sa_x_b stage2_b sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsa_n_a sa_out_a sa_out_b sa_x_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xsa_n_b sa_out_b sa_out_a sa_x_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xsa_p_a sa_out_a sa_out_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xsa_p_b sa_out_b sa_out_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xsa_reset_a sa_out_a strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_reset_b sa_out_b strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_reset_xa sa_x_a strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_reset_xb sa_x_b strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch and output
* The inverters give both latch outputs the same load whatever the SR state.
* With the latch gates on them directly, a 3 mV decision fell towards the
* previous state (transient at tt, schematic).
Xset_inv sa_out_a vss vss vdda vdda set sky130_fd_sc_hd__inv_1
Xreset_inv sa_out_b vss vss vdda vdda reset sky130_fd_sc_hd__inv_1
Xsr_q reset q_n vss vss vdda vdda q sky130_fd_sc_hd__nor2_1
Xsr_q_n set q vss vss vdda vdda q_n sky130_fd_sc_hd__nor2_1
Xout_inv q_n vss vss vdda vdda out sky130_fd_sc_hd__inv_2

.ends comparator
