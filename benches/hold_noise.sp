Hold amplifier noise at held, an estimate from .noise in the track loop and in the hold loop
.include ../netlist/bias.spice
.include ../netlist/ladder.spice
.include ../netlist/hold_buffer.spice
.include ../netlist/track_hold.spice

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

* column at mid-range through 2 kOhm, switches held in track
Vcolumn column 0 0.4 ac 1
Rcolumn column vin 2k
Ccolumn vin 0 50f
Vtrack track 0 {vdd}
Vtest test_sel 0 0

Xth vin c32 held track test_sel sum sum vrefl vrefh pbias en vdda 0 track_hold

* In hold, sum has no DC path, so the inductor closes the loop at DC only and holds
* held at the reference, where the hold phase finds it with the column at mid-range.
* The shift stays at 0, which also leaves the track loop's operating point alone.
Lservo held servo 1G
Vshift servo sum 0

* both banks' coupling capacitors, switches and lines on held
Xload held 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* Track: the noise across C_H is what the opening feedback switch freezes, the column's kT/C included.
* Hold: the amplifier's noise at held, which each comparator sees over its own band. The model
* takes the root sum of squares less the kT/C of C_H, which it adds itself.
.control
noise v(xth.plate, sum) Vcolumn dec 20 1k 100G
setplot noise2
let track_mv = 1e3 * onoise_total
echo "track_noise_mv = $&track_mv"
alter Vtrack dc=0
op
let held_op = v(held)
let reference_op = v(xth.ref)
let held_from_reference_mv = 1e3 * (held_op - reference_op)
echo "hold phase: held $&held_op V, reference $&reference_op V"
echo "held_from_reference_mv = $&held_from_reference_mv"
set held_off = 0
if abs(held_from_reference_mv) > 5
  set held_off = 1
end
noise v(held) Vcolumn dec 20 1k 100G
setplot noise4
let hold_mv = 1e3 * onoise_total
if $held_off = 1
  echo "hold phase: held more than 5 mV from the reference, no hold-phase noise"
else
  echo "hold_noise_mv = $&hold_mv"
end
quit
.endc
.end
