* Coarse bank: seven comparators on the fixed taps T8 to T56
.subckt coarse_bank t8 t16 t24 t32 t40 t48 t56 held az_b tap_on held_on strobe
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 nbias vdda vss
Xc1 t8 held az_b tap_on held_on strobe therm0 gate_a1 gate_b1 gate_a1 gate_b1 nbias vdda vss comparator
Xc2 t16 held az_b tap_on held_on strobe therm1 gate_a2 gate_b2 gate_a2 gate_b2 nbias vdda vss comparator
Xc3 t24 held az_b tap_on held_on strobe therm2 gate_a3 gate_b3 gate_a3 gate_b3 nbias vdda vss comparator
Xc4 t32 held az_b tap_on held_on strobe therm3 gate_a4 gate_b4 gate_a4 gate_b4 nbias vdda vss comparator
Xc5 t40 held az_b tap_on held_on strobe therm4 gate_a5 gate_b5 gate_a5 gate_b5 nbias vdda vss comparator
Xc6 t48 held az_b tap_on held_on strobe therm5 gate_a6 gate_b6 gate_a6 gate_b6 nbias vdda vss comparator
Xc7 t56 held az_b tap_on held_on strobe therm6 gate_a7 gate_b7 gate_a7 gate_b7 nbias vdda vss comparator

* wire estimate: the held line along the bank, about 150 um
Cwheld held vss 15f
.ends
