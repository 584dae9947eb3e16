* Output code from the segment and the fine thermometer, code = 8s - 1 + f, clamped to 0..63

.subckt encoder seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ code0 code1 code2 code3 code4 code5 vddd vss

* Fine input buffers
* fine0 and fine8 fan out to the segment terms as well, so they get buf_2.
Xbuffer0 fine0 vss vss vddd vddd rung0 sky130_fd_sc_hd__buf_2
Xbuffer1 fine1 vss vss vddd vddd rung1 sky130_fd_sc_hd__buf_1
Xbuffer2 fine2 vss vss vddd vddd rung2 sky130_fd_sc_hd__buf_1
Xbuffer3 fine3 vss vss vddd vddd rung3 sky130_fd_sc_hd__buf_1
Xbuffer4 fine4 vss vss vddd vddd rung4 sky130_fd_sc_hd__buf_1
Xbuffer5 fine5 vss vss vddd vddd rung5 sky130_fd_sc_hd__buf_1
Xbuffer6 fine6 vss vss vddd vddd rung6 sky130_fd_sc_hd__buf_1
Xbuffer7 fine7 vss vss vddd vddd rung7 sky130_fd_sc_hd__buf_1
Xbuffer8 fine8 vss vss vddd vddd rung8 sky130_fd_sc_hd__buf_2

* Thermometer edge, one-hot
* edge k is high for f = k
Xedge1 rung1 rung0 vss vss vddd vddd edge1 sky130_fd_sc_hd__and2b_1
Xedge2 rung2 rung1 vss vss vddd vddd edge2 sky130_fd_sc_hd__and2b_1
Xedge3 rung3 rung2 vss vss vddd vddd edge3 sky130_fd_sc_hd__and2b_1
Xedge4 rung4 rung3 vss vss vddd vddd edge4 sky130_fd_sc_hd__and2b_1
Xedge5 rung5 rung4 vss vss vddd vddd edge5 sky130_fd_sc_hd__and2b_1
Xedge6 rung6 rung5 vss vss vddd vddd edge6 sky130_fd_sc_hd__and2b_1
Xedge7 rung7 rung6 vss vss vddd vddd edge7 sky130_fd_sc_hd__and2b_1
Xedge8 rung8 rung7 vss vss vddd vddd edge8 sky130_fd_sc_hd__and2b_1

* Overrange
* below: f = 0 takes the code below the segment, except in segment 0 (clamped to 0).
* above: f = 9 in segment 7 clamps to 63 instead of wrapping to 0.
Xbelow rung0 seg0 vss vss vddd vddd below sky130_fd_sc_hd__nor2_1
Xabove rung8 seg7 vss vss vddd vddd above sky130_fd_sc_hd__and2_1

* Low bits
* Low bits are f - 1 modulo 8, and all ones for f = 8, below and above.
Xallones edge8 below above vss vss vddd vddd allones_b sky130_fd_sc_hd__nor3_1
Xodd edge2 edge4 edge6 vss vss vddd vddd odd_b sky130_fd_sc_hd__nor3_1
Xtwos edge3 edge4 edge7 vss vss vddd vddd twos_b sky130_fd_sc_hd__nor3_1
Xfours edge5 edge6 edge7 vss vss vddd vddd fours_b sky130_fd_sc_hd__nor3_1
Xcode0 odd_b allones_b vss vss vddd vddd code0 sky130_fd_sc_hd__nand2_1
Xcode1 twos_b allones_b vss vss vddd vddd code1 sky130_fd_sc_hd__nand2_1
Xcode2 fours_b allones_b vss vss vddd vddd code2 sky130_fd_sc_hd__nand2_1

* Span of the fine result
* inside: 1 <= f <= 8, the code stays in the segment. outside: f = 0 or 9.
Xrung0_b rung0 vss vss vddd vddd rung0_b sky130_fd_sc_hd__inv_1
Xrung8_b rung8 vss vss vddd vddd rung8_b sky130_fd_sc_hd__inv_1
Xinside rung8 rung0 vss vss vddd vddd inside sky130_fd_sc_hd__and2b_1
Xoutside rung8 rung0 vss vss vddd vddd outside sky130_fd_sc_hd__nand2b_1

* High bits
* Segment s gives s - 1 for f = 0, s + 1 for f = 9, s otherwise, clamped to 0..7.
Xeight0 seg0 rung8 seg1 inside vss vss vddd vddd eight_a sky130_fd_sc_hd__a22oi_1
Xeight1 seg2 outside seg3 inside vss vss vddd vddd eight_b sky130_fd_sc_hd__a22oi_1
Xeight2 seg4 outside seg5 inside vss vss vddd vddd eight_c sky130_fd_sc_hd__a22oi_1
Xeight3 seg6 outside seg7 rung0 vss vss vddd vddd eight_d sky130_fd_sc_hd__a22oi_1
Xcode3 eight_a eight_b eight_c eight_d vss vss vddd vddd code3 sky130_fd_sc_hd__nand4_1

Xsixteen0 seg1 rung8 seg2 rung0 vss vss vddd vddd sixteen_a sky130_fd_sc_hd__a22oi_1
Xsixteen1 seg3 rung8_b seg4 rung0_b vss vss vddd vddd sixteen_b sky130_fd_sc_hd__a22oi_1
Xsixteen2 seg5 rung8 seg6 rung0 seg7 vss vss vddd vddd sixteen_c sky130_fd_sc_hd__a221oi_1
Xcode4 sixteen_a sixteen_b sixteen_c vss vss vddd vddd code4 sky130_fd_sc_hd__nand3_1

Xthirtytwo0 seg3 rung8 seg4 rung0 vss vss vddd vddd thirtytwo_a sky130_fd_sc_hd__a22oi_1
Xthirtytwo1 seg5 seg6 seg7 vss vss vddd vddd thirtytwo_b sky130_fd_sc_hd__nor3_1
Xcode5 thirtytwo_a thirtytwo_b vss vss vddd vddd code5 sky130_fd_sc_hd__nand2_1

* Wire estimates
Crung0 rung0 vss 5f
Crung8 rung8 vss 5f
Ccode0 code0 vss 10f
Ccode1 code1 vss 10f
Ccode2 code2 vss 10f
Ccode3 code3 vss 10f
Ccode4 code4 vss 10f
Ccode5 code5 vss 10f

.ends encoder
