Track-and-hold static error at the code centres, on the column and the test path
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

* column: centre of code 32 for two conversions, the test path in the third, then codes 0 and 63
Vcolumn column 0 pwl(0 0.4046875 100n 0.4046875 101n 0.1046875 140n 0.1046875 141n 0.6953125)
Rcolumn column vin 2k
Ccolumn vin 0 50f

* slots through the phase drivers: track 0 to 15 ns of every conversion, the test path in the third
Vtrack track 0 pulse({vdd} 0 15n 100p 100p 24.9n 40n)
Vtest test 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
Vidle idle 0 0
Xphase track test idle idle idle idle idle th_track th_test_sel c_az_b c_tap c_held c_strobe
+ f_az_b f_tap f_held f_strobe vdda 0 phase_driver

Xth vin c32 held th_track th_test_sel sum sum vrefl vrefh pbias en vdda 0 track_hold

* both banks' coupling capacitors, switches and lines on held
Xload held 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

.options reltol=1e-4
.tran 0.1n 200n 0 0.2n
.save v(held) v(c32)

* held at the end of each hold phase
.meas tran held_column find v(held) at=79.9n
.meas tran held_test find v(held) at=119.9n
.meas tran c32_test find v(c32) at=119.9n
.meas tran held_low find v(held) at=159.9n
.meas tran held_high find v(held) at=199.9n
.meas tran column_error_mv param='1e3 * (held_column - 0.4046875)'
.meas tran test_error_mv param='1e3 * (held_test - c32_test)'
.meas tran path_difference_mv param='column_error_mv - test_error_mv'
.meas tran low_error_mv param='1e3 * (held_low - 0.1046875)'
.meas tran high_error_mv param='1e3 * (held_high - 0.6953125)'
* hold amplifier, its bias and the switch drivers, for the datasheet's power by block
.meas tran supply_current avg i(Vdda) from=160n to=200n
.meas tran supply_ma param='-1e3 * supply_current'
.meas tran static_error_mv param='max(abs(column_error_mv), max(abs(low_error_mv), abs(high_error_mv)))'
.end
