#!/usr/bin/env python3
"""Write benches/fine_bank.sp and benches/fine_residue.sp: each fine capacitor's tap-side error as its auto-zero ends."""

import argparse
from pathlib import Path

LSB = 0.6 / 64
CODES = [0, 24, 31, 32, 39, 60, 63]
FIRST_AZ_NS = 400.0
CONVERSION_NS = 40.0
EDGE_NS = 0.1

# (on, off) in ns within a conversion, after the phase drivers' non-overlap
PHASES = {
    "c_az_b": [(17.5, 40.0)],
    "c_tap": [(0.15, 17.65)],
    "c_held": [(17.8, 39.9)],
    "c_strobe": [(22.5, 40.0)],
    "f_az_b": [(32.5, 40.0)],
    "f_tap": [(0.15, 32.65)],
    "f_held": [(0.0, 22.5), (32.8, 40.0)],
    "f_strobe": [(37.5, 40.0)],
    "seg_clear": [(0.0, 20.0)],
    "seg_capture": [(25.0, 30.0)],
}
# during the first auto-zero every capacitor sits on its tap with the feedback closed
FIRST_AZ_LEVEL = {"c_az_b": 0, "c_tap": 1, "c_held": 0, "c_strobe": 0, "f_az_b": 0, "f_tap": 1, "f_held": 1,
                  "f_strobe": 0, "seg_clear": 1, "seg_capture": 0}


# supplies, references, bias and the held source's resistance, as the decks share them
SUPPLIES = """Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7
Ibias vdda ibias 10u
Ven en 0 {vdd}
Xbias ibias en nbias pbias vdda 0 bias
Cpbias pbias 0 1p

* held output: a bench source behind the hold buffer's output resistance
"""


def plate_measures(name, line, node, when):
    """The plate of fine capacitor line and its tap, read apart since find takes one node; the plate is
    named as in the extraction of the drawn bank."""
    return [f".meas tran plate_{name} find v(xfine.xf{line}_plate_a) at={when:.3f}n",
            f".meas tran tap_{name} find v({node}) at={when:.3f}n"]


def sequence():
    """Held codes of the conversions in order, and which conversions are measured."""
    held, measured = [], []
    for code in CODES:
        held += [0, code]
        measured.append((len(held) - 1, code, "rising"))
    for code in CODES:
        held += [0, 63, 0, 63, code]
        measured.append((len(held) - 1, code, "alternating"))
    return held, measured


def level(name, time, first_az=FIRST_AZ_NS):
    if time < first_az:
        return FIRST_AZ_LEVEL[name]
    offset = (time - first_az) % CONVERSION_NS
    if time < first_az + 1.0 and name in ("c_tap", "f_tap"):
        # the taps stay closed from the first auto-zero into the first conversion
        return 1
    return int(any(on <= offset < off for on, off in PHASES[name]))


def phase_pwl(name, conversions, first_az=FIRST_AZ_NS):
    """PWL points of one phase with real edges."""
    edges = sorted({0.0, first_az} | {first_az + index * CONVERSION_NS + time for index in range(conversions)
                                          for pair in PHASES[name] for time in pair})
    points, state = [(0.0, FIRST_AZ_LEVEL[name])], FIRST_AZ_LEVEL[name]
    for time in edges:
        new = level(name, time + 1e-6, first_az)
        if new != state and time > 0:
            points.append((time, state))
            points.append((time + EDGE_NS, new))
            state = new
    return " ".join(f"{time:.3f}n {'{vdd}' if value else '0'}" for time, value in points)


def held_pwl(held, first_az=FIRST_AZ_NS):
    points = [(0.0, 0.1 + (held[0] + 0.5) * LSB)]
    for index, code in enumerate(held[1:], start=1):
        # the held output moves while the column is tracked, and settles well before the hold edge
        start = first_az + index * CONVERSION_NS + 1.0
        points.append((start, points[-1][1]))
        points.append((start + 5.0, 0.1 + (code + 0.5) * LSB))
    return " ".join(f"{time:.3f}n {volts:.6f}" for time, volts in points)


def nested_max(names):
    return names[0] if len(names) == 1 else f"max({names[0]}, {nested_max(names[1:])})"


def deck():
    held, measured = sequence()
    stop = FIRST_AZ_NS + len(held) * CONVERSION_NS
    taps = " ".join(f"t{index}" for index in range(1, 64))
    segments = " ".join(f"seg{index}" for index in range(8))
    lines = " ".join(f"line{index}" for index in range(9))
    therm = " ".join(f"therm{index}" for index in range(7))
    fine = " ".join(f"fine{index}" for index in range(9))
    sources = "\n".join(f"V{name} {name} 0 pwl({phase_pwl(name, len(held))})" for name in PHASES)
    measures, worst_of_conversion = [], []
    for index, code, kind in measured:
        when = FIRST_AZ_NS + index * CONVERSION_NS + 32.4
        # the coarse bank takes the segment from the held code centre
        segment = sum(code >= 8 * c for c in range(1, 8))
        names = []
        for line in range(9):
            tap = 8 * segment + line
            node = "vrefl" if tap == 0 else "vrefh" if tap == 64 else f"t{tap}"
            names.append(f"err_{kind}_{code}_{line}")
            measures += plate_measures(f"{kind}_{code}_{line}", line, node, when)
            measures.append(f".meas tran {names[-1]} param='plate_{kind}_{code}_{line} - tap_{kind}_{code}_{line}'")
        worst_of_conversion.append(f"worst_{kind}_{code}")
        measures.append(f".meas tran {worst_of_conversion[-1]} param='{nested_max([f'abs({name}) * 1e3' for name in names])}'")
    measures.append(f".meas tran tap_error_mv param='{nested_max(worst_of_conversion)}'")
    return f"""Fine-bank run: tap-side error of each fine capacitor at 32.4 ns, as its auto-zero ends (generated by tools/make_fine_bank.py)
.include netlist/ladder.spice
.include netlist/tap_mux.spice
.include netlist/comparator.spice
.include netlist/coarse_bank.spice
.include netlist/fine_bank.spice
.include netlist/comparator_dummy.spice
.include netlist/segment_decoder.spice
.include netlist/bias.spice

{SUPPLIES}Vheld held_source 0 pwl({held_pwl(held)})
Rheld held_source held 200

* phases as the phase drivers deliver them
{sources}

Xladder vrefl {taps} vrefh c32 0 ladder
Xcoarse t8 t16 t24 t32 t40 t48 t56 held c_az_b c_tap c_held c_strobe {therm} nbias vdda 0 coarse_bank
Xseg {therm} seg_capture seg_clear {segments} vddd 0 segment_decoder
Xmux vrefl {taps} vrefh {segments} {lines} vdda 0 tap_mux
Xfine {lines} held f_az_b f_tap f_held f_strobe {fine} nbias vdda 0 fine_bank

.tran 0.1n {stop:.1f}n 0 0.1n
.save {" ".join(f"v(xfine.xf{line}_plate_a)" for line in range(9))} v(vrefl) v(vrefh) {" ".join(f"v(t{tap})" for tap in range(1, 64))}
{chr(10).join(measures)}
.end
"""


# The model's residue run: the fine bank alone, with the thermometer from sources in place of the coarse bank,
# which sits on held and not on the taps while the fine capacitors auto-zero. The first conversion only settles.
RESIDUE_FIRST_AZ_NS = 100.0
RESIDUE_CODES = [27, 24, 28, 31, 0, 7, 56, 63]
RESIDUE_PHASES = ["f_az_b", "f_tap", "f_held", "f_strobe", "seg_clear", "seg_capture"]


def thermometer_pwl(bit, codes, first_az):
    """Coarse thermometer bit of each conversion's code, steady from before the segment register takes it."""
    points = [(0.0, 0)]
    for index, code in enumerate(codes):
        value = int(code >= 8 * (bit + 1))
        start = first_az + index * CONVERSION_NS + 18.0
        points += [(start, points[-1][1]), (start + EDGE_NS, value)]
    return " ".join(f"{time:.3f}n {'{vdd}' if value else '0'}" for time, value in points)


def residue_deck():
    codes, first_az = RESIDUE_CODES, RESIDUE_FIRST_AZ_NS
    stop = first_az + len(codes) * CONVERSION_NS
    taps = " ".join(f"t{index}" for index in range(1, 64))
    segments = " ".join(f"seg{index}" for index in range(8))
    lines = " ".join(f"line{index}" for index in range(9))
    therm = " ".join(f"therm{index}" for index in range(7))
    fine = " ".join(f"fine{index}" for index in range(9))
    sources = "\n".join(f"V{name} {name} 0 pwl({phase_pwl(name, len(codes), first_az)})" for name in RESIDUE_PHASES)
    thermometer = "\n".join(f"Vtherm{bit} therm{bit} 0 pwl({thermometer_pwl(bit, codes, first_az)})" for bit in range(7))
    measures = []
    for index, code in enumerate(codes[1:], start=1):
        when = first_az + index * CONVERSION_NS + 32.4
        segment = min(code // 8, 7)
        for line in range(9):
            tap = 8 * segment + line
            node = "vrefl" if tap == 0 else "vrefh" if tap == 64 else f"t{tap}"
            measures += plate_measures(f"{index}_{line}", line, node, when)
            measures.append(f".meas tran residue_{index}_{line}_mv param='1e3 * (plate_{index}_{line} - tap_{index}_{line})'")
    return f"""Fine auto-zero residue for the model: each fine capacitor's tap-side error at 32.4 ns, codes {", ".join(map(str, codes[1:]))} (generated by tools/make_fine_bank.py)
.include netlist/ladder.spice
.include netlist/tap_mux.spice
.include netlist/comparator.spice
.include netlist/fine_bank.spice
.include netlist/comparator_dummy.spice
.include netlist/segment_decoder.spice
.include netlist/bias.spice

{SUPPLIES}Vheld held_source 0 pwl({held_pwl(codes, first_az)})
Rheld held_source held 200

* fine phases as the phase drivers deliver them, and the coarse thermometer of each code
{sources}
{thermometer}

Xladder vrefl {taps} vrefh c32 0 ladder
Xseg {therm} seg_capture seg_clear {segments} vddd 0 segment_decoder
Xmux vrefl {taps} vrefh {segments} {lines} vdda 0 tap_mux
Xfine {lines} held f_az_b f_tap f_held f_strobe {fine} nbias vdda 0 fine_bank

.options klu
.tran 0.1n {stop:.1f}n 0 0.2n
.save {" ".join(f"v(xfine.xf{line}_plate_a)" for line in range(9))} v(vrefl) v(vrefh) {" ".join(f"v(t{tap})" for tap in range(1, 64))}
{chr(10).join(measures)}
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches")
    arguments = parser.parse_args()
    Path(arguments.out, "fine_bank.sp").write_text(deck())
    Path(arguments.out, "fine_residue.sp").write_text(residue_deck())


if __name__ == "__main__":
    main()
