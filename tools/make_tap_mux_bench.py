#!/usr/bin/env python3
"""Write benches/tap_mux.sp: settling of the nine fine lines after a segment is selected."""

import generated


LSB = 0.6 / 64
cases = [  # name, segment, held voltage
    ("code0_far", 0, 0.7),
    ("code0_near", 0, 0.1 + 0.5 * LSB),
    ("code31_far", 3, 0.7),
    ("code31_near", 3, 0.1 + 31.5 * LSB),
    ("code32_far", 4, 0.1),
    ("code32_near", 4, 0.1 + 32.5 * LSB),
    ("code63_far", 7, 0.1),
    ("code63_near", 7, 0.1 + 63.5 * LSB),
]
WINDOW = 20


def wrap(points):
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"
taps = " ".join(f"t{k}" for k in range(1, 64))
o = []
o.append("* Tap multiplexer settling onto the fine comparator capacitors")
o.append("")
o.append(".include ../netlist/ladder.spice")
o.append(".include ../netlist/tap_mux.spice")
o.append(".include ../netlist/comparator.spice")
o.append(".include ../netlist/fine_bank.spice")
o.append(".include ../netlist/comparator_dummy.spice")
o.append("")
o.append("Vdda vdda 0 {vdd}")
o.append("Vddd vddd 0 {vdd}")
o.append("")
o.append("* bias diode fed by the bench current")
o.append("Ibias vdda nbias 10u")
o.append("Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16")
o.append("Vrefl t0 0 0.1")
o.append("Vrefh t64 0 0.7")
o.append("")
o.append("Xladder t0")
o.extend(generated.tap_continuations())
o.append("+ t64 c32 0 ladder")
o.append("")
o.append("Xmux t0")
o.extend(generated.tap_continuations())
o.append("+ t64")
o.append("+ " + " ".join(f"seg{s}" for s in range(8)))
o.append("+ " + " ".join(f"line{j}" for j in range(9)))
o.append("+ vdda 0 tap_mux")
o.append("")

o.append("* Segment selects, one window a case")
o.append("* The buffers stand in for the segment decoder's outputs.")
for s in range(8):
    points = ["0 0"]
    for k, (_, seg, _) in enumerate(cases):
        if seg != s:
            continue
        start = k * WINDOW
        points += [f"{start + 11.95:g}n 0", f"{start + 12.05:g}n {{vdd}}", f"{start + 19.45:g}n {{vdd}}", f"{start + 19.55:g}n 0"]
    o.append(f"Vselect{s} select{s} 0 {wrap(points) if len(points) > 1 else 0}")
    o.append(f"Xselect{s} select{s} 0 0 vddd vddd seg{s} sky130_fd_sc_hd__buf_2")
o.append("")

o.append("* Held level, a source with the hold buffer's output resistance")
o.append("* The far cases start from the other end of the input range, the near ones from the")
o.append("* code's centre as in a conversion.")
points = [f"0 {cases[0][2]:.6f}"]
for k, (_, _, held) in enumerate(cases[1:], start=1):
    start = k * WINDOW
    points += [f"{start + 0.5:g}n {cases[k-1][2]:.6f}", f"{start + 0.7:g}n {held:.6f}"]
o.append(f"Vheld held_source 0 {wrap(points)}")
o.append("Rheld held_source held 200")
o.append("")
o.append("* Pre-charge on the held level, off before the segment is selected")
on = ["0 {vdd}"]
for k in range(len(cases)):
    start = k * WINDOW
    if k:
        on += [f"{start + 0.95:g}n 0", f"{start + 1.05:g}n {{vdd}}"]
    on += [f"{start + 11.45:g}n {{vdd}}", f"{start + 11.55:g}n 0"]
o.append(f"Vheld_on held_on_source 0 {wrap(on)}")
o.append("Rheld_on held_on_source held_on 200")
o.append("")
o.append("* Fine bank in auto-zero, tap switches on, latches in reset")
o.append("Vaz_b az_b_source 0 0")
o.append("Vtap_on tap_on_source 0 {vdd}")
o.append("Vstrobe strobe_source 0 0")
o.append("Raz_b az_b_source az_b 200")
o.append("Rtap_on tap_on_source tap_on 200")
o.append("Rstrobe strobe_source strobe 200")
o.append("Xfine " + " ".join(f"line{j}" for j in range(9)) + " held az_b tap_on held_on strobe")
o.append("+ " + " ".join(f"fine{j}" for j in range(9)) + " nbias vdda 0 fine_bank")
o.append("")

segs = " ".join(str(c[1]) for c in cases)
names = [c[0] for c in cases]
o.append(".control")
saves = ["i(vdda)", "v(vdda)"] + [f"v(seg{s})" for s in sorted({c[1] for c in cases})] + [f"v(line{j})" for j in range(9)] + [f"v(xfine.xf{j}.plate_a)" for j in range(9)]
tapset = sorted({8 * c[1] + j for c in cases for j in range(9)})
saves += [f"v(t{k})" for k in tapset]
o.append("save " + " ".join(saves[:20]))
o.append("save " + " ".join(saves[20:]))
o.append(f"tran 10p {len(cases) * WINDOW}n")
o.append("")
o.append("* Worst line and plate of each case against the tap before selection")
o.append("* short names for the plates, since a vector name can't take a substitution inside it")
for j in range(9):
    o.append(f"let plate{j} = v(xfine.xf{j}.plate_a)")
o.append(f"compose segment values {segs}")
o.append("let half = v(vdda)[0] / 2")
o.append("let worst_line = 0")
o.append("let worst_plate = 0")
o.append("set names = ( " + " ".join(names) + " )")
o.append("let case = 0")
o.append(f"repeat {len(cases)}")
o.append("  let s = segment[case]")
o.append(f"  let start = case * {WINDOW}n + 11n")
o.append("  meas tran selected when v(seg$&s)=$&half rise=1 td=$&start > /dev/null")
o.append("  let before = selected - 0.3n")
o.append("  let after = selected + 7.2n")
o.append("  let line_error = 0")
o.append("  let plate_error = 0")
o.append("  let j = 0")
o.append("  repeat 9")
o.append("    let k = 8 * s + j")
o.append("    meas tran tap find v(t$&k) at=$&before > /dev/null")
o.append("    meas tran line find v(line$&j) at=$&after > /dev/null")
o.append("    meas tran plate find plate$&j at=$&after > /dev/null")
o.append("    if abs(line - tap) > line_error")
o.append("      let line_error = abs(line - tap)")
o.append("    end")
o.append("    if abs(plate - tap) > plate_error")
o.append("      let plate_error = abs(plate - tap)")
o.append("    end")
o.append("    let j = j + 1")
o.append("  end")
o.append("  let line_error = 1000 * line_error")
o.append("  let plate_error = 1000 * plate_error")
o.append("  let number = case + 1")
o.append("  echo settle_$names[$&number]_mv = $&line_error")
o.append("  if line_error > worst_line")
o.append("    let worst_line = line_error")
o.append("  end")
o.append("  if plate_error > worst_plate")
o.append("    let worst_plate = plate_error")
o.append("  end")
o.append("  let case = case + 1")
o.append("end")
o.append("")
o.append("* Summary")
o.append("meas tran vdda_average avg i(vdda) > /dev/null")
o.append("let settle_error_mv = worst_line")
o.append("let plate_error_mv = worst_plate")
o.append("let vdda_current_ua = -1e6 * vdda_average")
o.append("print settle_error_mv plate_error_mv vdda_current_ua")
o.append(".endc")
o.append("")
o.append(".end")
generated.write("benches/tap_mux.sp", "\n".join(o) + "\n", __file__)