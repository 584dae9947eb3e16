* Output code in Gray from the segment and the fine thermometer, code = 8s - 1 + f, clamped to 0..63

.subckt encoder seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ gray0 gray1 gray2 gray3 gray4 gray5 vddd vss

* Each fine output reaches one Gray bit in each segment, the bit that
* changes at its transition, so that a decision still moving when the
* code is taken can only give one of its two codes.

* Fine input buffers
* fine0 and fine8 fan out to the segment terms, so they get buf_2.
Xbuffer0 fine0 vss vss vddd vddd rung0 sky130_fd_sc_hd__buf_2
Xbuffer1 fine1 vss vss vddd vddd rung1 sky130_fd_sc_hd__buf_1
Xbuffer2 fine2 vss vss vddd vddd rung2 sky130_fd_sc_hd__buf_1
Xbuffer3 fine3 vss vss vddd vddd rung3 sky130_fd_sc_hd__buf_1
Xbuffer4 fine4 vss vss vddd vddd rung4 sky130_fd_sc_hd__buf_1
Xbuffer5 fine5 vss vss vddd vddd rung5 sky130_fd_sc_hd__buf_1
Xbuffer6 fine6 vss vss vddd vddd rung6 sky130_fd_sc_hd__buf_1
Xbuffer7 fine7 vss vss vddd vddd rung7 sky130_fd_sc_hd__buf_1
Xbuffer8 fine8 vss vss vddd vddd rung8 sky130_fd_sc_hd__buf_2
Xrung0_b rung0 vss vss vddd vddd rung0_b sky130_fd_sc_hd__inv_1
Xrung8_b rung8 vss vss vddd vddd rung8_b sky130_fd_sc_hd__inv_1

* Bit 0: fine 1, 3, 5 and 7
Xlow13 rung3 rung1 vss vss vddd vddd low13 sky130_fd_sc_hd__and2b_1
Xlow57 rung7 rung5 vss vss vddd vddd low57 sky130_fd_sc_hd__and2b_1
Xgray0 low13 low57 vss vss vddd vddd gray0 sky130_fd_sc_hd__or2_1

* Bit 1: fine 2 and 6
Xgray1 rung6 rung2 vss vss vddd vddd gray1 sky130_fd_sc_hd__and2b_1

* Bit 2: fine 4, inverted in the odd segments
Xodd seg1 seg3 seg5 seg7 vss vss vddd vddd odd sky130_fd_sc_hd__or4_1
Xgray2 rung4 odd vss vss vddd vddd gray2 sky130_fd_sc_hd__xor2_1

* Bits 3 to 5: the segment's own level, with fine 0 and fine 8 at the segment edges
* Segment 0 ignores fine 0 and segment 7 ignores fine 8, which clamps the code to 0..63.
Xeight01 seg0 rung8 seg1 rung0 vss vss vddd vddd eight01 sky130_fd_sc_hd__a22oi_1
Xeight23 seg2 rung8_b seg3 rung0_b vss vss vddd vddd eight23 sky130_fd_sc_hd__a22oi_1
Xeight45 seg4 rung8 seg5 rung0 vss vss vddd vddd eight45 sky130_fd_sc_hd__a22oi_1
Xeight67 seg6 rung8_b seg7 rung0_b vss vss vddd vddd eight67 sky130_fd_sc_hd__a22oi_1
Xgray3 eight01 eight23 eight45 eight67 vss vss vddd vddd gray3 sky130_fd_sc_hd__nand4_1

Xsixteen12 seg1 rung8 seg2 rung0 vss vss vddd vddd sixteen12 sky130_fd_sc_hd__a22oi_1
Xsixteen56 seg5 rung8_b seg6 rung0_b vss vss vddd vddd sixteen56 sky130_fd_sc_hd__a22oi_1
Xsixteen34 seg3 seg4 vss vss vddd vddd sixteen34 sky130_fd_sc_hd__nor2_1
Xgray4 sixteen12 sixteen56 sixteen34 vss vss vddd vddd gray4 sky130_fd_sc_hd__nand3_1

Xthirtytwo34 seg3 rung8 seg4 rung0 vss vss vddd vddd thirtytwo34 sky130_fd_sc_hd__a22oi_1
Xthirtytwo57 seg5 seg6 seg7 vss vss vddd vddd thirtytwo57 sky130_fd_sc_hd__nor3_1
Xgray5 thirtytwo34 thirtytwo57 vss vss vddd vddd gray5 sky130_fd_sc_hd__nand2_1

* Wire estimates
Crung0 rung0 vss 5f
Crung8 rung8 vss 5f
Cgray0 gray0 vss 10f
Cgray1 gray1 vss 10f
Cgray2 gray2 vss 10f
Cgray3 gray3 vss 10f
Cgray4 gray4 vss 10f
Cgray5 gray5 vss 10f

.ends encoder
