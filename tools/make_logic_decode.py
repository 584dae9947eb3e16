#!/usr/bin/env python3
"""Write benches/logic_decode.sp: segment decoder and encoder through every segment and fine count."""

import generated


PERIOD = 38
STEP = 3
ORDER = [0, 9, 1, 8, 2, 7, 3, 6, 4, 5]
EDGE = 0.1

def pwl(changes, level=0):
    """changes: list of (time_ns, level 0/1) in time order."""
    points = ["0 {vdd}" if level else "0 0"]
    for time, new in changes:
        if new == level:
            continue
        old = "{vdd}" if level else "0"
        value = "{vdd}" if new else "0"
        points += [f"{time - EDGE / 2:g}n {old}", f"{time + EDGE / 2:g}n {value}"]
        level = new
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"

inputs = {}
clear, capture = [], []
therm = {i: [] for i in range(7)}
fine = {j: [] for j in range(9)}
for s in range(8):
    start = s * PERIOD
    if s:
        clear.append((start + 0.5, 1))
    clear.append((start + 4, 0))
    capture += [(start + 0.3, 0), (start + 5, 1)]
    for i in range(7):
        therm[i].append((start + 1, int(i < s)))
    for n, f in enumerate(ORDER):
        for j in range(9):
            fine[j].append((start + 6 + STEP * n, int(j < f)))
inputs["clear"] = clear
inputs["capture"] = capture
for i in range(7):
    inputs[f"therm{i}"] = therm[i]
for j in range(9):
    inputs[f"fine{j}"] = fine[j]

o = []
o.append("* Segment decoder and encoder through every segment and fine count")
o.append("")
o.append(".include ../netlist/segment_decoder.spice")
o.append(".include ../netlist/encoder.spice")
o.append("")
o.append("Vddd vddd 0 {vdd}")
o.append("Vbench bench 0 {vdd}")
o.append("")
o.append("* Decoder and encoder")
o.append("Xdecoder therm0 therm1 therm2 therm3 therm4 therm5 therm6 capture clear")
o.append("+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vddd 0 segment_decoder")
o.append("Xencoder seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7")
o.append("+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8")
o.append("+ gray0 gray1 gray2 gray3 gray4 gray5 vddd 0 encoder")
o.append("")
o.append("* Drivers on their own supply, so that vddd carries the logic alone")
o.append("* The comparators' latches and the phase driver are stood in for by hd buffers.")
for name, changes in inputs.items():
    o.append(f"V{name} {name}_source 0 {pwl(changes, int(name == 'clear'))}")
    o.append(f"X{name} {name}_source 0 0 bench bench {name} sky130_fd_sc_hd__buf_1")
o.append("")
o.append("* Loads: the tap multiplexer's segment inverters and the sequencer's inputs")
for s in range(8):
    o.append(f"Xmux{s} seg{s} 0 0 bench bench mux{s} sky130_fd_sc_hd__inv_1")
for b in range(6):
    o.append(f"Xsequencer{b} gray{b} 0 0 bench bench sequencer{b} sky130_fd_sc_hd__inv_1")
o.append("")
o.append(".control")
o.append("save v(vddd) i(vddd) v(capture) " + " ".join(f"v(seg{s})" for s in range(8)) + " " + " ".join(f"v(gray{b})" for b in range(6)))
# A 0.05 ns step limit reads the same codes as 10 ps and the segment delay within 0.02 ns (tt), at a
# fifth of the CPU time.
o.append(f"tran 0.05n {8 * PERIOD}n")
o.append("")
o.append("compose order values " + " ".join(str(f) for f in ORDER))
o.append("let half = v(vddd)[0] / 2")
o.append("let code_errors = 0")
o.append("let vectors = 0")
o.append("let seg_delay = 0")
o.append("let s = 0")
o.append("repeat 8")
o.append(f"  let start = s * {PERIOD}n")
o.append("")
o.append("  * Cleared: every segment low")
o.append("  let check = start + 3.5n")
o.append("  let wrong = 0")
o.append("  let k = 0")
o.append("  repeat 8")
o.append("    meas tran level find v(seg$&k) at=$&check > /dev/null")
o.append("    if level > half")
o.append("      let wrong = 1")
o.append("    end")
o.append("    let k = k + 1")
o.append("  end")
o.append("  let code_errors = code_errors + wrong")
o.append("  let vectors = vectors + 1")
o.append("")
o.append("  * Capture to segment")
o.append("  meas tran clocked when v(capture)=$&half rise=1 td=$&start > /dev/null")
o.append("  meas tran selected when v(seg$&s)=$&half rise=1 td=$&start > /dev/null")
o.append("  if selected - clocked > seg_delay")
o.append("    let seg_delay = selected - clocked")
o.append("  end")
o.append("")
o.append("  * Fine counts, each read just before the next one is applied")
o.append("  let n = 0")
o.append("  repeat 10")
o.append("    let expected = 8 * s - 1 + order[n]")
o.append("    if expected < 0")
o.append("      let expected = 0")
o.append("    end")
o.append("    if expected > 63")
o.append("      let expected = 63")
o.append("    end")
o.append(f"    let read = start + 6n + {STEP}n * (n + 1) - 0.05n")
o.append("    * Gray to binary from the top bit down")
o.append("    let code = 0")
o.append("    let binary = 0")
o.append("    let weight = 32")
o.append("    let b = 5")
o.append("    repeat 6")
o.append("      meas tran bit find v(gray$&b) at=$&read > /dev/null")
o.append("      let level = 0")
o.append("      if bit > half")
o.append("        let level = 1")
o.append("      end")
o.append("      let binary = abs(binary - level)")
o.append("      let code = code + weight * binary")
o.append("      let weight = weight / 2")
o.append("      let b = b - 1")
o.append("    end")
o.append("    if abs(code - expected) > 0.5")
o.append("      let code_errors = code_errors + 1")
o.append("      let count = order[n]")
o.append("      echo segment $&s count $&count: read $&code, expected $&expected")
o.append("    end")
o.append("    let vectors = vectors + 1")
o.append("    let n = n + 1")
o.append("  end")
o.append("  let s = s + 1")
o.append("end")
o.append("")
o.append("* Supply current, over the run and in a quiet stretch")
o.append("meas tran vddd_average avg i(vddd) > /dev/null")
o.append(f"meas tran vddd_quiet avg i(vddd) from={7 * PERIOD + 34.5}n to={7 * PERIOD + 37.5}n > /dev/null")
o.append("let vddd_current_ua = -1e6 * vddd_average")
o.append("let vddd_idle_ua = -1e6 * vddd_quiet")
o.append("let seg_delay_ns = 1e9 * seg_delay")
o.append("print code_errors vectors seg_delay_ns vddd_current_ua vddd_idle_ua")
o.append(".endc")
o.append("")
o.append(".end")
generated.write("benches/logic_decode.sp", "\n".join(o) + "\n", __file__)