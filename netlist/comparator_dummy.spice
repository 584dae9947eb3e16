* End dummy of the fine bank
* Each end of the bank has one, so that the outer comparators see the same
* neighbours as the inner ones. Every terminal is on vss, so nothing conducts
* and the simulator has only a few idle devices to carry.

.subckt comparator_dummy vss

* coupling capacitors, the comparator's size, next to the outer comparator's
Xcap_a vss vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcap_b vss vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* input pair, the comparator's size and A B B A fingers
Xpair_a vss vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpair_b vss vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends comparator_dummy
