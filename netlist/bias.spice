* Bias for the hold buffer and the comparator preamplifiers

.subckt bias ibias en nbias pbias vdda vss

* enable complement
Xen_inv en vss vss vdda vdda en_b sky130_fd_sc_hd__inv_1

* reference diode, the same device as one comparator tail unit
Xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* pass gate to nbias
* The bench current keeps flowing into the diode while en is low, so nbias is
* cut from it and pulled to vss rather than shorting the diode.
Xpass_n ibias en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p ibias en_b nbias vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_n nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* two tail units sink 20 uA from the buffer's PMOS diode
Xsink_1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsink_2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PMOS diode, the unit of every PMOS current source in the hold buffer
* 0.8 uA/um at L=0.5 leaves the buffer tail 0.15 V at 0.72 V input
* (operating point at ss, -10 C, schematic)
Xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xoff_p pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates: nbias runs past all sixteen comparators
Cw_nbias nbias vss 50f
Cw_pbias pbias vss 10f

.ends bias
