* Column ADC top level
.subckt subranging_adc vdda vddd vss vin vrefl vrefh ibias clk enable
+ code0 code1 code2 code3 code4 code5 valid ready fault

* references and bias
Xbias ibias enable nbias pbias vdda vss bias
Xladder vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh c32 vss ladder

* track-and-hold
Xth vin c32 held th_track th_test_sel th_sum th_sum vrefl vrefh pbias enable vdda vss track_hold

* coarse path
Xcoarse t8 t16 t24 t32 t40 t48 t56 held c_az_b c_tap c_held c_strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 nbias vdda vss coarse_bank
Xseg therm0 therm1 therm2 therm3 therm4 therm5 therm6 seg_capture seg_clear
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vddd vss segment_decoder

* fine path
Xmux vrefl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 line0 line1 line2 line3 line4 line5 line6 line7 line8 vdda vss tap_mux
Xfine line0 line1 line2 line3 line4 line5 line6 line7 line8 held f_az_b f_tap f_held f_strobe
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 nbias vdda vss fine_bank
Xenc seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ enc0 enc1 enc2 enc3 enc4 enc5 vddd vss encoder

* sequencer in d_cosim; bridge vectors are listed MSB first, as the model packs them
Aseq_in [clk enable enc0 enc1 enc2 enc3 enc4 enc5] [d_clk d_enable d_enc0 d_enc1 d_enc2 d_enc3 d_enc4 d_enc5] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
Aseq [d_enc5 d_enc4 d_enc3 d_enc2 d_enc1 d_enc0 d_enable d_clk]
+ [d_caz d_fault d_ready d_valid d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_capture d_clear d_fstrobe d_fheld d_faz d_cstrobe d_test d_track] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=20p
Aseq_out [d_track d_test d_cstrobe d_faz d_fheld d_fstrobe d_clear d_capture
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid d_ready d_fault d_caz]
+ [r_track r_test r_cstrobe r_faz r_fheld r_fstrobe r_clear r_capture
+ r_code0 r_code1 r_code2 r_code3 r_code4 r_code5 r_valid r_ready r_fault r_caz] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f)

* sequencer output buffers
Xbtrack r_track vss vss vddd vddd s_track sky130_fd_sc_hd__buf_2
Xbtest r_test vss vss vddd vddd s_test sky130_fd_sc_hd__buf_2
Xbcaz r_caz vss vss vddd vddd s_caz sky130_fd_sc_hd__buf_2
Xbcstr r_cstrobe vss vss vddd vddd s_cstrobe sky130_fd_sc_hd__buf_2
Xbfaz r_faz vss vss vddd vddd s_faz sky130_fd_sc_hd__buf_2
Xbfheld r_fheld vss vss vddd vddd s_fheld sky130_fd_sc_hd__buf_2
Xbfstr r_fstrobe vss vss vddd vddd s_fstrobe sky130_fd_sc_hd__buf_2
Xbclear r_clear vss vss vddd vddd seg_clear sky130_fd_sc_hd__buf_4
Xbcapture r_capture vss vss vddd vddd seg_capture sky130_fd_sc_hd__buf_4
Xbcode0 r_code0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_4
Xbcode1 r_code1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_4
Xbcode2 r_code2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_4
Xbcode3 r_code3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_4
Xbcode4 r_code4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_4
Xbcode5 r_code5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_4
Xbvalid r_valid vss vss vddd vddd valid sky130_fd_sc_hd__buf_4
Xbready r_ready vss vss vddd vddd ready sky130_fd_sc_hd__buf_4
Xbfault r_fault vss vss vddd vddd fault sky130_fd_sc_hd__buf_4

* switch phases
Xphase s_track s_test s_caz s_cstrobe s_faz s_fheld s_fstrobe
+ th_track th_test_sel c_az_b c_tap c_held c_strobe f_az_b f_tap f_held f_strobe vdda vss phase_driver

* wire estimates: held runs to both banks, the phases and encoder outputs across the block
Cwheld held vss 40f
Cwclear seg_clear vss 15f
Cwcapture seg_capture vss 15f
.ends
