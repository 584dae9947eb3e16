Hold amplifier loop gain in track and in each hold-phase load, with the real banks on held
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

.param track_on=1 coarse_az_on=1 fine_az_on=1 fine_held_on=1 segment_on=0 shift=0

Vdda vdda 0 {vdd}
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

* column at mid-scale through 2 kOhm
Vcolumn column 0 0.4
Rcolumn column vin 2k
Ccolumn vin 0 50f

* sequencer slots held at the levels of one part of the conversion
Vtrack track 0 {track_on*vdd}
Vcoarse_az coarse_az 0 {coarse_az_on*vdd}
Vfine_az fine_az 0 {fine_az_on*vdd}
Vfine_held fine_held 0 {fine_held_on*vdd}
Vidle idle 0 0
Xphase track idle coarse_az idle fine_az fine_held idle
+ th_track th_test_sel c_az_b c_tap c_held c_strobe f_az_b f_tap f_held f_strobe vdda 0 phase_driver

* segment register output: cleared, or segment 4 selected
Vsegment seg4 0 {segment_on*vdd}
Xmux vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh idle idle idle idle seg4 idle idle idle line0 line1 line2 line3 line4 line5 line6 line7 line8 vdda 0 tap_mux
Xcoarse t8 t16 t24 t32 t40 t48 t56 held c_az_b c_tap c_held c_strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 nbias vdda 0 coarse_bank
Xfine line0 line1 line2 line3 line4 line5 line6 line7 line8 held f_az_b f_tap f_held f_strobe
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 nbias vdda 0 fine_bank
Cwheld held 0 40f

* loop broken between the summing node and the amplifier's inverting input,
* with a 0 V source in series and a 0 A source beside it for the double injection
Xth vin c32 held th_track th_test_sel sum fb vrefl vrefh pbias en vdda 0 track_hold
Vprobe sum fb dc 0 ac 1
Iprobe 0 sum dc 0 ac 0

* In hold, sum has no DC path. The inductor closes the loop at DC only, and
* the shift puts held at the level wanted (0 in track, where S_fb closes it).
Lservo held servo 1G
Vshift servo fb {shift}

.control
save held sum xth.ref i(Vprobe) f_held c_held f_az_b c_az_b line4
let margin = 360
let low_gain = 1000

* cases: 0 track; 1, 2 hold with the coarse capacitors still on their taps (15.3 to 17.8 ns);
* 3 to 5 with both banks on held (17.8 to 22.5 ns); 6, 7 with the fine capacitors on the taps
* (22.5 to 30.3 ns); 8, 9 with both banks on held and every gate floating (30.3 to 40 ns)
let case = 0
while case < 10
  if case = 0
    alterparam track_on=1
    alterparam coarse_az_on=1
    alterparam fine_az_on=1
    alterparam fine_held_on=1
    alterparam segment_on=0
    let target = 0
  end
  if case > 0
    alterparam track_on=0
  end
  if case = 1
    alterparam coarse_az_on=1
    alterparam fine_az_on=1
    alterparam fine_held_on=1
    alterparam segment_on=0
    let target = 0.1046875
  end
  if case = 2
    let target = 0.6953125
  end
  if case = 3
    alterparam coarse_az_on=0
    alterparam fine_az_on=1
    alterparam fine_held_on=1
    alterparam segment_on=0
    let target = 0.1046875
  end
  if case = 4
    let target = 0.4046875
  end
  if case = 5
    let target = 0.6953125
  end
  if case = 6
    alterparam coarse_az_on=0
    alterparam fine_az_on=1
    alterparam fine_held_on=0
    alterparam segment_on=1
    let target = 0.1046875
  end
  if case = 7
    let target = 0.6953125
  end
  if case = 8
    alterparam coarse_az_on=0
    alterparam fine_az_on=0
    alterparam fine_held_on=1
    alterparam segment_on=1
    let target = 0.1046875
  end
  if case = 9
    let target = 0.6953125
  end
  reset
  op
  let reference = v(xth.ref)
  if case > 0
    let move = target - reference
    alterparam shift = $&move
  else
    alterparam shift = 0
  end
  reset
  op
  let held_op = v(held)
  echo "case $&case: held $&held_op V, f_held $&v(f_held), c_held $&v(c_held), f_az_b $&v(f_az_b), c_az_b $&v(c_az_b), line4 $&v(line4)"
  if case > 0
    let held_error_mv = 1000*abs(held_op - target)
    echo "servo_error_mv = $&held_error_mv"
  end

  * voltage injection, then current injection
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 40 1k 10g
  let vx1 = v(sum)
  let ix1 = i(Vprobe)
  set first = $curplot
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 1k 10g
  let vx2 = v(sum)
  let ix2 = i(Vprobe)
  let loop = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossing
  meas ac gain_low find loop_db at=1k
  meas ac turn when loop_deg=-180 fall=1
  meas ac gain_at_turn find loop_db at=turn
  let pm = 180 + phase
  let gm = -gain_at_turn
  let crossing_mhz = crossing/1e6
  let turn_mhz = turn/1e6
  echo "case $&case: crossing $&crossing_mhz MHz, dc loop gain $&gain_low dB, phase margin $&pm deg, -180 deg at $&turn_mhz MHz, gain margin $&gm dB"
  echo "phase_margin_deg = $&pm"
  echo "gain_margin_db = $&gm"
  echo "loop_gain_db = $&gain_low"
  echo "unity_gain_mhz = $&crossing_mhz"
  let case = case + 1
end
.endc
.end
