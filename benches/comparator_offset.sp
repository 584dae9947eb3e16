Residual offset of one fine comparator by bisection
.include ../netlist/comparator.spice

.param held_offset=0 held_step=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* bias diode fed by the bench current
Ibias vdda nbias 10u
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tap path: ladder Thevenin resistance at mid-scale and a multiplexer switch
Vtap tap 0 0.4
Xladder tap ladder_out 0 sky130_fd_pr__res_high_po w=1.41 l=2.9
Xmux_n ladder_out segment line 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmux_p ladder_out segment_b line vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
Cline line 0 10f

* hold buffer output, stepped at 40 ns for the resolve run only
Vheld held_source 0 pwl(0 {0.4+held_offset} 40n {0.4+held_offset} 40.2n {0.4+held_offset+held_step})
Rheld held_source held 300

* fine phases of a 40 ns conversion
Vaz_b az_b_source 0 pulse(0 {vdd} 30n 100p 100p 9.9n 40n)
Vtap_on tap_on_source 0 pulse({vdd} 0 30.15n 100p 100p 9.75n 40n)
Vheld_on held_on_source 0 pulse({vdd} 0 22.5n 100p 100p 7.7n 40n)
Vstrobe strobe_source 0 pulse(0 {vdd} 35n 100p 100p 4.9n 40n)
Vsegment segment_source 0 pulse(0 {vdd} 22.8n 100p 100p 17.1n 40n)
Vsegment_b segment_b_source 0 pulse({vdd} 0 22.8n 100p 100p 17.1n 40n)
Raz_b az_b_source az_b 200
Rtap_on tap_on_source tap_on 200
Rheld_on held_on_source held_on 200
Rstrobe strobe_source strobe 200
Rsegment segment_source segment 200
Rsegment_b segment_b_source segment_b 200

Xdut line held az_b tap_on held_on strobe out gate_a gate_b gate_a gate_b nbias vdda 0 comparator
* encoder input and wire estimate
Xload out vddd 0 0 vddd vddd load_out sky130_fd_sc_hd__nand2_1
Cout out 0 5f

.control
save out strobe vdda

* trip point of held minus tap, one conversion a step
let low = -8m
let high = 8m
let step = 0
while step < 8
  let middle = (low + high)/2
  alterparam held_offset = $&middle
  reset
  tran 20p 40n 0 50p
  let last = length(v(out)) - 1
  if v(out)[last] > v(vdda)[last]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let offset_mv = 1000*trip
echo "offset_mv = $&offset_mv"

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
