* Fine bank: nine comparators, each on its multiplexer line
.subckt fine_bank line0 line1 line2 line3 line4 line5 line6 line7 line8 held az_b tap_on held_on strobe
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 nbias vdda vss
Xf0 line0 held az_b tap_on held_on strobe fine0 gate_a0 gate_b0 gate_a0 gate_b0 nbias vdda vss comparator
Xf1 line1 held az_b tap_on held_on strobe fine1 gate_a1 gate_b1 gate_a1 gate_b1 nbias vdda vss comparator
Xf2 line2 held az_b tap_on held_on strobe fine2 gate_a2 gate_b2 gate_a2 gate_b2 nbias vdda vss comparator
Xf3 line3 held az_b tap_on held_on strobe fine3 gate_a3 gate_b3 gate_a3 gate_b3 nbias vdda vss comparator
Xf4 line4 held az_b tap_on held_on strobe fine4 gate_a4 gate_b4 gate_a4 gate_b4 nbias vdda vss comparator
Xf5 line5 held az_b tap_on held_on strobe fine5 gate_a5 gate_b5 gate_a5 gate_b5 nbias vdda vss comparator
Xf6 line6 held az_b tap_on held_on strobe fine6 gate_a6 gate_b6 gate_a6 gate_b6 nbias vdda vss comparator
Xf7 line7 held az_b tap_on held_on strobe fine7 gate_a7 gate_b7 gate_a7 gate_b7 nbias vdda vss comparator
Xf8 line8 held az_b tap_on held_on strobe fine8 gate_a8 gate_b8 gate_a8 gate_b8 nbias vdda vss comparator

* end dummies
Xdummy_left vss comparator_dummy
Xdummy_right vss comparator_dummy
.ends
