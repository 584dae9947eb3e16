#!/usr/bin/env python3
"""Write benches/held_settling.sp: the held output after full-scale steps with both banks switching."""

import generated


LSB = 0.6 / 64
levels = [0.1, 0.7, 0.1, 0.4]          # column level of each conversion
T = 40.0
EDGE = 0.15
END = len(levels) * T

def segment(v):
    code = min(63, max(0, int(round((v - 0.1) / LSB))))
    return min(7, code // 8)

def merge(w):
    out = []
    for a, b in sorted(w):
        if out and a <= out[-1][1] + 2 * EDGE:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out

def pwl(windows):
    pts = []
    w = merge(windows)
    if w and w[0][0] <= 0:
        pts += [(0, 1), (w[0][1], 1), (w[0][1] + EDGE, 0)]
        w = w[1:]
    else:
        pts += [(0, 0)]
    for a, b in w:
        pts += [(a, 0), (a + EDGE, 1)]
        if b < END:
            pts += [(b, 1), (b + EDGE, 0)]
    return "PWL(" + " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in pts) + ")"

def every(a, b):
    # the first conversion starts from the operating point with every switch settled
    return [(k * T + (a if k or a > 1 else 0), k * T + b) for k in range(len(levels))]

phases = {
    "track": every(0, 15),
    "coarse_az": every(0.2, 15),
    "coarse_tap": every(0.2, 15),
    "coarse_held": every(15.3, 40),
    "coarse_strobe": every(20, 40),
    "fine_az": every(0.2, 30),
    "fine_tap": every(0.2, 30),
    "fine_held": every(0, 22.5) + every(30.3, 40),
    "fine_strobe": every(35, 40),
}
segs = sorted(set(segment(v) for v in levels))
for s in segs:
    phases[f"mux{s}"] = [(k * T + 22.8, k * T + 40) for k, v in enumerate(levels) if segment(v) == s]

L = []
A = L.append
A("Held output settling after full-scale steps, with both comparator banks on held")
A(".include ../netlist/bias.spice")
A(".include ../netlist/hold_buffer.spice")
A(".include ../netlist/track_hold.spice")
A(".include ../netlist/comparator.spice")
A("")
A("Vdda vdda 0 {vdd}")
A("Ibias vdda ibias 10u")
A("Ven en 0 {vdd}")
A("Xbias ibias en nbias pbias vdda 0 bias")
A("")
A("* column: " + ", ".join(f"{v} V" for v in levels) + " in four conversions, 0.5 ns edges, 2 kOhm source")
pts = [f"0 {levels[0]}"]
for k in range(1, len(levels)):
    pts.append(f"{k*T-0.25:g}n {levels[k-1]} {k*T+0.25:g}n {levels[k]}")
A(f"Vcolumn column 0 PWL({' '.join(pts)})")
A("Rcolumn column vin 2k")
A("")
A("* reference ladder, 64 units of two res_high_po in parallel between 0.1 and 0.7 V")
A("Vrefl t0 0 0.1")
A("Vrefh t64 0 0.7")
for n in range(64):
    a, b = f"t{n}", f"t{n+1}"
    if n == 32:
        for half, (x, y) in enumerate(((a, "c32"), ("c32", b))):
            for p in range(4):
                A(f"Xunit{n}_{half}{p} {x} {y} 0 sky130_fd_pr__res_high_po w=5.73 l=0.39")
        continue
    A(f"Xunit{n}a {a} {b} 0 sky130_fd_pr__res_high_po w=5.73 l=0.78")
    A(f"Xunit{n}b {a} {b} 0 sky130_fd_pr__res_high_po w=5.73 l=0.78")
A("")
A("* phases, 150 ps edges through 100 Ohm")
for name, w in phases.items():
    A(f"V{name} {name}_src 0 {pwl(w)}")
    A(f"R{name} {name}_src {name} 100")
A("Vtest_sel test_sel 0 0")
A("")
A("Xth vin c32 held track test_sel pbias en vdda 0 track_hold")
A("* wire estimate along both banks")
A("Cw_held held 0 100f")
A("")
A("* coarse bank on T8 .. T56")
for c in range(1, 8):
    A(f"Xcoarse{c} t{8*c} held coarse_az coarse_tap coarse_held coarse_strobe therm{c-1} nbias vdda 0 comparator")
A("")
A("* fine lines: one CMOS multiplexer switch per segment in use, bench-driven")
for j in range(9):
    for s in segs:
        A(f"Xmux{s}_{j}n t{8*s+j} mux{s} line{j} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        A(f"Xmux{s}_{j}p t{8*s+j} mux{s}_b line{j} vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    A(f"Cw_line{j} line{j} 0 20f")
for s in segs:
    A(f"Xmux{s}_inv mux{s} 0 0 vdda vdda mux{s}_b sky130_fd_sc_hd__inv_1")
A("")
A("* fine bank")
for j in range(9):
    A(f"Xfine{j} line{j} held fine_az fine_tap fine_held fine_strobe fine{j} nbias vdda 0 comparator")
A("")
A("* next stage: one gate input on every comparator output")
for c in range(7):
    A(f"Xload_therm{c} therm{c} 0 0 vdda vdda therm{c}_b sky130_fd_sc_hd__inv_1")
for j in range(9):
    A(f"Xload_fine{j} fine{j} 0 0 vdda vdda fine{j}_b sky130_fd_sc_hd__inv_1")
A("")
A(".control")
A("save held xth.hold")
A(f"tran 0.05n {END:g}n 0 0.1n")
names = {0.1: "low", 0.4: "mid", 0.7: "high"}
for k in range(1, len(levels)):
    t0 = k * T
    A(f"meas tran held_27_{k} find v(held) at={t0+27:g}n")
    A(f"meas tran held_end_{k} find v(held) at={t0+39.9:g}n")
    A(f"meas tran hold_before_{k} find v(xth.hold) at={t0+14.9:g}n")
    A(f"meas tran hold_after_{k} find v(xth.hold) at={t0+20:g}n")
A("* figures of each conversion")
A("* error: held at 27 ns against held at 39.9 ns")
A("* pedestal: hold node at 20 ns against 14.9 ns")
A("* static: held at 39.9 ns against the column level")
for k in range(1, len(levels)):
    v = levels[k]
    if k <= 2:
        A(f"let error_{k} = 1000*abs(held_27_{k} - held_end_{k})")
    A(f"let pedestal_{k} = 1000*(hold_after_{k} - hold_before_{k})")
    A(f"let static_{k} = 1000*(held_end_{k} - {v})")
    if k <= 2:
        A(f"echo \"step {levels[k-1]} V to {v} V\"")
        A(f"echo \"error_mv = $&error_{k}\"")
    A(f"echo \"pedestal_{names[v]}_mv = $&pedestal_{k}\"")
    A(f"echo \"static_{names[v]}_mv = $&static_{k}\"")
A(".endc")
A("")
A(".end")
generated.write("benches/held_settling.sp", "\n".join(L) + "\n", __file__)