* Reference ladder, unit 32 and tap linearity

.include ../netlist/ladder.spice

Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7

Xladder vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh c32 0 ladder

.control
op

let low = v(vrefl)
let high = v(vrefh)
let unit32 = v(t33) - v(t32)
let others = (high - low - unit32) / 63
let unit32_error_pct = 100 * (unit32 / others - 1)
let c32_error_mv = 1000 * (v(c32) - (v(t32) + v(t33)) / 2)

* Tap error against the straight line through the ends
let max_inl = 0
let k = 1
repeat 63
  let ideal = low + k * (high - low) / 64
  let error = abs(v(t$&k) - ideal)
  if error > max_inl
    let max_inl = error
  end
  let k = k + 1
end
let max_inl_mv = 1000 * max_inl
let current_ma = -1000 * i(vrefh)

* Round away the solver's residue, which would otherwise print as 1e-13 mV
let unit32_error_pct = floor(unit32_error_pct * 1e4 + 0.5) / 1e4
let c32_error_mv = floor(c32_error_mv * 1e4 + 0.5) / 1e4
let max_inl_mv = floor(max_inl_mv * 1e4 + 0.5) / 1e4

print unit32_error_pct c32_error_mv max_inl_mv current_ma
.endc

.end
