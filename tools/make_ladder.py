#!/usr/bin/env python3
"""Write netlist/ladder.spice: 64 res_high_po units, unit 32 split in two halves."""

import generated


taps = " ".join(f"t{k}" for k in range(1, 64))
lines = []
lines.append("* Reference ladder, 64 res_high_po units from vrefl (T0) to vrefh (T64)")
lines.append("")
lines.append(".subckt ladder vrefl")
lines.extend(generated.tap_continuations())
lines.append("+ vrefh c32 vss")
lines.append("")
def tap(k):
    return "vrefl" if k == 0 else "vrefh" if k == 64 else f"t{k}"
res = "sky130_fd_pr__res_high_po w=22.92 l=0.785"
lines.append("* Units of two resistors in parallel")
lines.append("* W = 22.92 um, four times the first 5.73 um, puts the Thevenin resistance at mid-scale near")
lines.append("* 0.24 kOhm instead of 0.94: the fine auto-zero's common charge through it moved each fine")
lines.append("* decision by 0.52 mV a place in the bank at ss with 5.73 um and by 0.10 mV with 22.92 um")
lines.append("* (fine_bank_offsets, extracted fine bank). L = 0.785 um keeps heads and body near equal,")
lines.append("* about 30 Ohm each resistor and 0.633 mA in all at tt (ladder bench, schematic).")
for k in range(64):
    if k == 32:
        continue
    for side in "ab":
        lines.append(f"Xunit{k}{side} {tap(k)} {tap(k+1)} vss {res}")
lines.append("")
lines.append("* Unit 32 as two halves")
lines.append("* Each half is four of the same resistor in parallel, so heads and body keep the")
lines.append("* ratio of the other units and c32 stays at the centre of code 32 over corners.")
for half, (a, b) in enumerate([(tap(32), "c32"), ("c32", tap(33))]):
    for side in "abcd":
        lines.append(f"Xhalf{half}{side} {a} {b} vss {res}")
lines.append("")
lines.append("* Wire estimates")
lines.append("* Each tap runs about 20 um to its switches; c32 runs to the test switch.")
for k in range(1, 64):
    lines.append(f"Cwire{k} t{k} vss 3f")
lines.append("Cwirec32 c32 vss 10f")
lines.append("")
lines.append(".ends ladder")
generated.write("netlist/ladder.spice", "\n".join(lines) + "\n", __file__)