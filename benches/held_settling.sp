Held output after full-scale steps, with the ladder, multiplexer and both banks switching
.include ../netlist/bias.spice
.include ../netlist/ladder.spice
.include ../netlist/hold_buffer.spice
.include ../netlist/track_hold.spice
.include ../netlist/phase_driver.spice
.include ../netlist/comparator.spice
.include ../netlist/comparator_dummy.spice
.include ../netlist/coarse_bank.spice
.include ../netlist/fine_bank.spice
.include ../netlist/tap_mux.spice
.include ../netlist/segment_decoder.spice
.include ../netlist/encoder.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7
Ibias vdda ibias 10u
Ven en 0 {vdd}
Xbias ibias en nbias pbias vdda 0 bias
Xladder vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh c32 0 ladder

* column: 0.1, 0.7, 0.1 and 0.4 V in four conversions, then the centres of codes 17, 22, 41 and 46,
* each level arriving in the hold phase before
Vcolumn column 0 pwl(0 0.1 20n 0.1 21n 0.7 60n 0.7 61n 0.1 100n 0.1 101n 0.4
+ 140n 0.4 141n 0.2640625 180n 0.2640625 181n 0.3109375 220n 0.3109375 221n 0.4890625
+ 260n 0.4890625 261n 0.5359375)
Rcolumn column vin 2k
Ccolumn vin 0 50f

* sequencer slots of each 40 ns conversion, from the first auto-zero's state at 0 ns
Vtrack track 0 pulse({vdd} 0 15n 100p 100p 24.9n 40n)
Vcoarse_az coarse_az 0 pulse({vdd} 0 17.5n 100p 100p 22.4n 40n)
Vcoarse_strobe coarse_strobe 0 pulse(0 {vdd} 22.5n 100p 100p 17.4n 40n)
Vfine_az fine_az 0 pulse({vdd} 0 32.5n 100p 100p 7.4n 40n)
Vfine_held fine_held 0 pulse({vdd} 0 22.5n 100p 100p 9.9n 40n)
Vfine_strobe fine_strobe 0 pulse(0 {vdd} 37.5n 100p 100p 2.4n 40n)
Vseg_clear seg_clear 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
Vseg_capture seg_capture 0 pulse(0 {vdd} 25n 100p 100p 4.9n 40n)
Vtest test 0 0

Xphase track test coarse_az coarse_strobe fine_az fine_held fine_strobe
+ th_track th_test_sel c_az_b c_tap c_held c_strobe f_az_b f_tap f_held f_strobe vdda 0 phase_driver
Xth vin c32 held th_track th_test_sel sum sum vrefl vrefh pbias en vdda 0 track_hold
Xcoarse t8 t16 t24 t32 t40 t48 t56 held c_az_b c_tap c_held c_strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 nbias vdda 0 coarse_bank
Xseg therm0 therm1 therm2 therm3 therm4 therm5 therm6 seg_capture seg_clear
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vddd 0 segment_decoder
Xmux vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 line0 line1 line2 line3 line4 line5 line6 line7 line8 vdda 0 tap_mux
Xfine line0 line1 line2 line3 line4 line5 line6 line7 line8 held f_az_b f_tap f_held f_strobe
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 nbias vdda 0 fine_bank
Xenc seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ enc0 enc1 enc2 enc3 enc4 enc5 vddd 0 encoder

* held runs to both banks, as in the top level
Cwheld held 0 40f

.options klu
.tran 0.1n 320n 0 0.2n
.save v(held) v(xth.ref) v(enc0) v(enc1) v(enc2) v(enc3) v(enc4) v(enc5)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) v(seg5) v(seg6) v(seg7)

* step 0.1 V to 0.7 V, hold edge at 55 ns
.meas tran up_coarse find v(held) at=57.8n
.meas tran up_strobe find v(held) at=62.5n
.meas tran up_27 find v(held) at=67n
.meas tran up_fine find v(held) at=77.5n
.meas tran up_end find v(held) at=79.9n
* step 0.7 V to 0.1 V, hold edge at 95 ns
.meas tran down_coarse find v(held) at=97.8n
.meas tran down_strobe find v(held) at=102.5n
.meas tran down_27 find v(held) at=107n
.meas tran down_fine find v(held) at=117.5n
.meas tran down_end find v(held) at=119.9n
* reference from the sampling instant to the fine decision, both steps
.meas tran ref_up_sample find v(xth.ref) at=55n
.meas tran ref_up_decision find v(xth.ref) at=77.5n
.meas tran ref_down_sample find v(xth.ref) at=95n
.meas tran ref_down_decision find v(xth.ref) at=117.5n

* the specification's row: 12 ns after the hold edge against the end of the hold phase
.meas tran error_mv param='1e3 * max(abs(up_27 - up_end), abs(down_27 - down_end))'
.meas tran coarse_connect_error_mv param='1e3 * max(abs(up_coarse - up_end), abs(down_coarse - down_end))'
.meas tran coarse_strobe_error_mv param='1e3 * max(abs(up_strobe - up_end), abs(down_strobe - down_end))'
.meas tran fine_strobe_error_mv param='1e3 * max(abs(up_fine - up_end), abs(down_fine - down_end))'
.meas tran reference_move_mv param='1e3 * max(abs(ref_up_decision - ref_up_sample), abs(ref_down_decision - ref_down_sample))'
.meas tran static_high_mv param='1e3 * (up_end - 0.7)'
.meas tran static_low_mv param='1e3 * (down_end - 0.1)'

* kick of the fine capacitors on both sides of a segment's mean tap: codes 17 and 22 in segment 2
* (mean tap T20), 41 and 46 in segment 5 (T44), held at the fine strobe with the count
* of segment lines that are high and the index of the selected one
.meas tran code17_fine find v(held) at=197.5n
.meas tran code17_hot find par('(v(seg0) + v(seg1) + v(seg2) + v(seg3) + v(seg4) + v(seg5) + v(seg6) + v(seg7)) / v(vddd)') at=197.5n
.meas tran code17_selected find par('(v(seg1) + 2*v(seg2) + 3*v(seg3) + 4*v(seg4) + 5*v(seg5) + 6*v(seg6) + 7*v(seg7)) / v(vddd)') at=197.5n
.meas tran code22_fine find v(held) at=237.5n
.meas tran code22_hot find par('(v(seg0) + v(seg1) + v(seg2) + v(seg3) + v(seg4) + v(seg5) + v(seg6) + v(seg7)) / v(vddd)') at=237.5n
.meas tran code22_selected find par('(v(seg1) + 2*v(seg2) + 3*v(seg3) + 4*v(seg4) + 5*v(seg5) + 6*v(seg6) + 7*v(seg7)) / v(vddd)') at=237.5n
.meas tran code41_fine find v(held) at=277.5n
.meas tran code41_hot find par('(v(seg0) + v(seg1) + v(seg2) + v(seg3) + v(seg4) + v(seg5) + v(seg6) + v(seg7)) / v(vddd)') at=277.5n
.meas tran code41_selected find par('(v(seg1) + 2*v(seg2) + 3*v(seg3) + 4*v(seg4) + 5*v(seg5) + 6*v(seg6) + 7*v(seg7)) / v(vddd)') at=277.5n
.meas tran code46_fine find v(held) at=317.5n
.meas tran code46_hot find par('(v(seg0) + v(seg1) + v(seg2) + v(seg3) + v(seg4) + v(seg5) + v(seg6) + v(seg7)) / v(vddd)') at=317.5n
.meas tran code46_selected find par('(v(seg1) + 2*v(seg2) + 3*v(seg3) + 4*v(seg4) + 5*v(seg5) + 6*v(seg6) + 7*v(seg7)) / v(vddd)') at=317.5n
.end
