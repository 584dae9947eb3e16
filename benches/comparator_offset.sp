Residual offset of one fine comparator by bisection, on T32 through the ladder and the tap multiplexer
.include ../netlist/ladder.spice
.include ../netlist/tap_mux.spice
.include ../netlist/comparator.spice

.param held_offset=0 held_step=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* bias diode fed by the bench current
Ibias vdda nbias 10u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ladder and multiplexer, segment 4, so line 0 is on T32 (0.4 V)
Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7
Xladder vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh c32 0 ladder
Xmux vrefl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vrefh
+ 0 0 0 0 seg4 0 0 0
+ line line1 line2 line3 line4 line5 line6 line7 line8
+ vdda 0 tap_mux

* Segment select through a buffer standing for the segment decoder's output.
* The source leads by 0.5 ns, so that the multiplexer gates cross mid-supply
* near 25.3 ns at tt.
Vselect select 0 pulse(0 {vdd} 24.8n 100p 100p 15.1n 40n)
Xselect select 0 0 vddd vddd seg4 sky130_fd_sc_hd__buf_1
Cseg4 seg4 0 10f

* hold buffer output, stepped at 40 ns for the resolve run only
Vheld held_source 0 pwl(0 {0.4+held_offset} 40n {0.4+held_offset} 40.2n {0.4+held_offset+held_step})
Rheld held_source held 300

* fine phases of a 40 ns conversion
Vaz_b az_b_source 0 pulse(0 {vdd} 32.5n 100p 100p 7.4n 40n)
Vtap_on tap_on_source 0 pulse({vdd} 0 32.65n 100p 100p 7.25n 40n)
Vheld_on held_on_source 0 pulse({vdd} 0 22.5n 100p 100p 10.2n 40n)
Vstrobe strobe_source 0 pulse(0 {vdd} 37.5n 100p 100p 2.4n 40n)
Raz_b az_b_source az_b 200
Rtap_on tap_on_source tap_on 200
Rheld_on held_on_source held_on 200
Rstrobe strobe_source strobe 200

Xdut line held az_b tap_on held_on strobe out gate_a gate_b gate_a gate_b nbias vdda 0 comparator
* encoder input and wire estimate
Xload out vddd 0 0 vddd vddd load_out sky130_fd_sc_hd__nand2_1
Cout out 0 5f

.control
save out strobe vdda t32 xmux.seg4_on

* trip point of held minus T32, one conversion a step
* The tap is read from the operating point, so that the ladder's own mismatch
* stays out of the comparator's offset.
let low = -8m
let high = 8m
let step = 0
while step < 8
  let middle = (low + high)/2
  alterparam held_offset = $&middle
  reset
  * a decision needs no finer grid than 200 ps (a trip moves by a step at most)
  tran 20p 40n 0 200p
  let last = length(v(out)) - 1
  if v(out)[last] > v(vdda)[last]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let offset_mv = 1000*(0.4 + trip - v(t32)[0])
echo "offset_mv = $&offset_mv"

* multiplexer turn-on
let half = v(vdda)[0]/2
meas tran segment_on when v(xmux.seg4_on)=$&half rise=1
let segment_on_ns = 1e9*segment_on
echo "segment_on_ns = $&segment_on_ns"

* 1 mV overdrive, after a decision the other way
let start = trip - 1m
alterparam held_offset = $&start
alterparam held_step = 2m
reset
tran 20p 80n 0 50p
let half = v(vdda)[0]/2
let settled = 0.9*v(vdda)[0]
meas tran strobe_edge when v(strobe)=$&half rise=2
meas tran out_settled when v(out)=$&settled rise=1 from=41n
let resolve_ns = 1e9*(out_settled - strobe_edge)
echo "resolve_ns = $&resolve_ns"
.endc
.end
