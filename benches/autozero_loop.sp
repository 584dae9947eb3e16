Auto-zero loop gain of the comparator preamplifier, fine and coarse, on their real tap paths
.include ../netlist/bias.spice
.include ../netlist/hold_buffer.spice
.include ../netlist/track_hold.spice
.include ../netlist/ladder.spice
.include ../netlist/tap_mux.spice
.include ../netlist/comparator.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* bias
Ibias vdda ibias 10u
Ven en 0 {vdd}
Xbias ibias en nbias pbias vdda 0 bias

* ladder
* The references are stiff sources, which loads the gates through the
* coupling capacitors the most at T0 and T64.
Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7
Xladder vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh c32 0 ladder

* tap multiplexers: segment 0, segment 7, and one with every segment off
Xmux_low vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh
+ vddd 0 0 0 0 0 0 0
+ line_low low1 low2 low3 low4 low5 low6 low7 low8
+ vdda 0 tap_mux
Xmux_high vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh
+ 0 0 0 0 0 0 0 vddd
+ high0 high1 high2 high3 high4 high5 high6 high7 line_high
+ vdda 0 tap_mux
Xmux_off vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh
+ 0 0 0 0 0 0 0 0
+ line_held off1 off2 off3 off4 off5 off6 off7 off8
+ vdda 0 tap_mux

* track-and-hold in track, column at 0.4 V through 2 kOhm
Vcolumn column 0 0.4
Rcolumn column vin 2k
Vtrack track_source 0 {vdd}
Vtest_sel test_sel_source 0 0
Rtrack track_source track 200
Rtest_sel test_sel_source test_sel 200
Xth vin c32 held track test_sel sum sum vrefl vrefh pbias en vdda 0 track_hold

* phases of the auto-zero: feedback closed, tap switch on, latch in reset
Vaz_b az_b_source 0 0
Vtap_on tap_on_source 0 {vdd}
Vheld_open held_open_source 0 0
Vheld_closed held_closed_source 0 {vdd}
Vstrobe strobe_source 0 0
Raz_b az_b_source az_b 200
Rtap_on tap_on_source tap_on 200
Rheld_open held_open_source held_open 200
Rheld_closed held_closed_source held_closed 200
Rstrobe strobe_source strobe 200

* comparators under test
Xlow line_low held az_b tap_on held_open strobe out_low fb_a_low fb_b_low gate_a_low gate_b_low nbias vdda 0 comparator
Xhigh line_high held az_b tap_on held_open strobe out_high fb_a_high fb_b_high gate_a_high gate_b_high nbias vdda 0 comparator
Xheld line_held held az_b tap_on held_closed strobe out_held fb_a_held fb_b_held gate_a_held gate_b_held nbias vdda 0 comparator
Xcoarse t8 held az_b tap_on held_open strobe out_coarse fb_a_coarse fb_b_coarse gate_a_coarse gate_b_coarse nbias vdda 0 comparator

* encoder and segment register inputs
Xload_low out_low vddd 0 0 vddd vddd load_low sky130_fd_sc_hd__nand2_1
Xload_high out_high vddd 0 0 vddd vddd load_high sky130_fd_sc_hd__nand2_1
Xload_held out_held vddd 0 0 vddd vddd load_held sky130_fd_sc_hd__nand2_1
Xload_coarse 0 out_coarse vddd 0 0 vddd vddd load_coarse sky130_fd_sc_hd__dfrtp_1

* Loop breaks, one pair of a 0 V source in series and a 0 A current source on
* each side, for Tian's double injection. Both sides are driven in antiphase
* and their responses averaged, so the differential loop is the one measured
* although plate A sits on its tap path and plate B on the replica.
Vprobe_a_low fb_a_low gate_a_low dc 0 ac 0
Vprobe_b_low fb_b_low gate_b_low dc 0 ac 0 180
Iprobe_a_low 0 fb_a_low dc 0 ac 0
Iprobe_b_low 0 fb_b_low dc 0 ac 0 180
Vprobe_a_high fb_a_high gate_a_high dc 0 ac 0
Vprobe_b_high fb_b_high gate_b_high dc 0 ac 0 180
Iprobe_a_high 0 fb_a_high dc 0 ac 0
Iprobe_b_high 0 fb_b_high dc 0 ac 0 180
Vprobe_a_held fb_a_held gate_a_held dc 0 ac 0
Vprobe_b_held fb_b_held gate_b_held dc 0 ac 0 180
Iprobe_a_held 0 fb_a_held dc 0 ac 0
Iprobe_b_held 0 fb_b_held dc 0 ac 0 180
Vprobe_a_coarse fb_a_coarse gate_a_coarse dc 0 ac 0
Vprobe_b_coarse fb_b_coarse gate_b_coarse dc 0 ac 0 180
Iprobe_a_coarse 0 fb_a_coarse dc 0 ac 0
Iprobe_b_coarse 0 fb_b_coarse dc 0 ac 0 180

.control
save fb_a_low fb_b_low i(Vprobe_a_low) i(Vprobe_b_low)
save fb_a_high fb_b_high i(Vprobe_a_high) i(Vprobe_b_high)
save fb_a_held fb_b_held i(Vprobe_a_held) i(Vprobe_b_held)
save fb_a_coarse fb_b_coarse i(Vprobe_a_coarse) i(Vprobe_b_coarse)

foreach case low high held coarse
  echo "case $case"

  * voltage injection
  alter @Vprobe_a_{$case}[acmag] = 1
  alter @Vprobe_b_{$case}[acmag] = 1
  ac dec 40 100k 100g
  set voltage_plot = $curplot
  let vx = (v(fb_a_$case) - v(fb_b_$case))/2
  let ix = (i(Vprobe_a_$case) - i(Vprobe_b_$case))/2
  alter @Vprobe_a_{$case}[acmag] = 0
  alter @Vprobe_b_{$case}[acmag] = 0

  * current injection
  alter @Iprobe_a_{$case}[acmag] = 1
  alter @Iprobe_b_{$case}[acmag] = 1
  ac dec 40 100k 100g
  let vy = (v(fb_a_$case) - v(fb_b_$case))/2
  let iy = (i(Vprobe_a_$case) - i(Vprobe_b_$case))/2
  alter @Iprobe_a_{$case}[acmag] = 0
  alter @Iprobe_b_{$case}[acmag] = 0

  * loop gain, positive at low frequency for negative feedback
  let gain = -1/(1 - 1/(2*({$voltage_plot}.ix*vy - {$voltage_plot}.vx*iy) + {$voltage_plot}.vx + iy))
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
end
.endc
.end
