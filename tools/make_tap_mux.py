#!/usr/bin/env python3
"""Write netlist/tap_mux.spice: nine fine lines, eight CMOS tap switches each."""

import generated


def tap(k):
    return "vrefl" if k == 0 else "vrefh" if k == 64 else f"t{k}"

out = []
out.append("* Tap multiplexer, nine fine lines on the taps of the selected segment")
out.append("")
out.append(".subckt tap_mux vrefl")
out.extend(generated.tap_continuations())
out.append("+ vrefh")
out.append("+ " + " ".join(f"seg{s}" for s in range(8)))
out.append("+ " + " ".join(f"line{j}" for j in range(9)))
out.append("+ vdda vss")
out.append("")
out.append("* Segment drivers")
out.append("* Each segment input sees one inv_1. The buffered pair drives nine NMOS and nine PMOS gates.")
for s in range(8):
    out.append(f"Xinvert{s} seg{s} vss vss vdda vdda seg{s}_b sky130_fd_sc_hd__inv_1")
    out.append(f"Xdrive{s} seg{s}_b vss vss vdda vdda seg{s}_on sky130_fd_sc_hd__inv_2")
out.append("")
out.append("* Switches, segment s onto line j from tap 8s+j")
out.append("* NMOS w=4 is 0.33 to 0.40 kOhm at 0.4 V and 1.1 kOhm at 0.7 V (DC sweep, ss, 1.7 V, -10 and")
out.append("* 70 C, schematic). In series with the comparator's tap switch it sets the fine auto-zero residue")
out.append("* at the top of the range, which fell from 0.66 to 0.21 mV at ss with w=4 here and W=6 there (fine-bank")
out.append("* run). w=6 left 0.17 mV but raised the comparators' systematic offset at ss from 0.47 to 0.91 mV")
out.append("* (comparator_offset), because the wider switch puts more channel charge on the tap path.")
out.append("* The PMOS is minimum width because it stays off across most of the range.")
for s in range(8):
    out.append(f"* Segment {s}")
    for j in range(9):
        t = tap(8 * s + j)
        out.append(f"Xn{s}_{j} line{j} seg{s}_on {t} vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58")
        out.append(f"Xp{s}_{j} line{j} seg{s}_b {t} vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42")
    out.append("")
out.append("* Wire estimates")
out.append("* Each line runs past all eight segments to its fine comparator.")
for j in range(9):
    out.append(f"Cline{j} line{j} vss 15f")
out.append("* Each segment control runs past the nine lines.")
for s in range(8):
    out.append(f"Con{s} seg{s}_on vss 8f")
    out.append(f"Coff{s} seg{s}_b vss 8f")
out.append("")
out.append(".ends tap_mux")
generated.write("netlist/tap_mux.spice", "\n".join(out) + "\n", __file__)