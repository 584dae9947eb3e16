Track-and-hold at 11.914 MHz: 0.4 V + 0.295 V through the column, 61 cycles in 128 conversions
.include ../netlist/bias.spice
.include ../netlist/ladder.spice
.include ../netlist/hold_buffer.spice
.include ../netlist/track_hold.spice
.include ../netlist/phase_driver.spice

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

* column line: 2 kOhm and 50 fF
Vcolumn column 0 sin(0.4 0.295 11.9140625meg)
Rcolumn column vin 2k
Ccolumn vin 0 50f

* track slot, 0 to 15 ns of every 40 ns conversion, through the phase drivers
Vtrack track 0 pulse({vdd} 0 15n 100p 100p 24.9n 40n)
Vidle idle 0 0
Xphase track idle idle idle idle idle idle th_track th_test_sel c_az_b c_tap c_held c_strobe
+ f_az_b f_tap f_held f_strobe vdda 0 phase_driver

Xth vin c32 held th_track th_test_sel sum sum vrefl vrefh pbias en vdda 0 track_hold

* both banks' coupling capacitors, switches and lines on held
Xload held 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

.options reltol=1e-4
.tran 0.1n 5200n 0 0.2n

.control
save v(held) v(vin)
run
set filetype=binary
write track_hold_sine.raw v(held) v(vin)
quit
.endc
.end
