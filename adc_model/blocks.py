"""Block runs that give the model its parameters, on the netlists that signoff hands a command bench."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc_measure import rawfile

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.6 / 64
VREFL = 0.1
MIDDLE_V = VREFL + 32 * LSB
HOLD_CAPACITANCE_F = 0.5e-12
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+(?:\.\./)?netlist/(\w+)\.spice\s*$", re.IGNORECASE)


class BlockRunError(RuntimeError):
    pass


def standard_cells(names):
    """Subcircuits of the kit's sky130_fd_sc_hd SPICE library, by name."""
    if not names:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise BlockRunError(f"{library} is missing")
    blocks = dict(re.findall(r"^(?:\.subckt|\.SUBCKT)\s+(\S+)(.*?^\.ends)", library.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE))
    missing = [name for name in names if name not in blocks]
    if missing:
        raise BlockRunError(f"the standard cell library has no {', '.join(missing)}")
    return "\n".join(f".subckt {name}{blocks[name]}" for name in names) + "\n"


class Workspace:
    """The run folder of a command bench, with signoff's header and netlist of the listed cells."""

    def __init__(self, directory=None):
        self.directory = Path(directory or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BlockRunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this through signoff")
        self.header, self.netlist = Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"{path} is missing")
        self.cells = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        self.temperature_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        # supply currents that the block runs print, for the datasheet's power by block
        self.currents_ma = {}

    def level(self, block):
        """A block above the listed cells, with $ROOT written out, since only signoff's own decks get it.

        The standard cells that it uses and the listed cells do not are appended from the kit's library."""
        target = self.directory / f"{block}.spice"
        if not target.exists():
            text = (ROOT / "netlist" / f"{block}.spice").read_text().replace("$ROOT", str(ROOT))
            used = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) - self.cells)
            target.write_text(text + "\n" + standard_cells(used))
            self.cells.update(used)
        return target

    def deck(self, name, text, seed=None):
        """A bench deck with signoff's header and cells in place of its own includes.

        With a seed the kit's mismatch section is switched on, one fixed seed a sample."""
        title, _, body = text.partition("\n")
        lines = [title, f".include {self.sample_header(seed) if seed is not None else self.header}", f".include {self.netlist}"]
        for line in body.splitlines():
            match = INCLUDE.match(line.strip())
            if match:
                if match.group(1) not in self.cells:
                    lines.append(f".include {self.level(match.group(1))}")
                continue
            lines.append(line)
        path = self.directory / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def sample_header(self, seed):
        """signoff's header with the kit's mismatch switched on and a fixed seed of our own.

        The switch is rewritten where the header sets it, since a second .param after the model files
        leaves the first in force (every sample came out the same)."""
        text = self.header.read_text()
        switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
        seed_line = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
        if not switch.search(text) or not seed_line.search(text):
            raise BlockRunError(f"{self.header} sets no MC_MM_SWITCH or seed to replace")
        path = self.directory / f"header_sample_{seed}.spice"
        path.write_text(seed_line.sub(f".option seed={seed}", switch.sub(".param MC_MM_SWITCH=1", text)))
        return path

    def run(self, name, text, seed=None, minutes=20):
        """Run a deck with ngspice in the run folder and return the figures that it prints."""
        path = self.deck(name, text, seed)
        log = self.directory / f"{name}.log"
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.directory, capture_output=True, text=True,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise BlockRunError(f"{name}: ngspice ran past {minutes} minutes") from error
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Transient op failed|doAnalyses",
                                               result.stdout + result.stderr, re.MULTILINE):
            raise BlockRunError(f"{name}: ngspice failed, see {log}")
        return figures_of(result.stdout)


def figures_of(text):
    """Lines 'name = number' that ngspice printed (meas, print, echo), by lower-case name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, names, run):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BlockRunError(f"{run}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def bench_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


# ladder taps

def ladder_taps(space):
    text = bench_text("ladder").replace("print unit32_error_pct", "\n".join(
        [f"print v(t{k})" for k in range(1, 64)] + ["print v(c32) v(vrefl) v(vrefh)", "print unit32_error_pct"]))
    figures = space.run("ladder_taps", text)
    space.currents_ma["ladder"] = figures.get("current_ma", math.nan)
    names = ["v(vrefl)"] + [f"v(t{k})" for k in range(1, 64)] + ["v(vrefh)"]
    taps = []
    for name in names:
        key = name.lower()
        if key not in figures:
            raise BlockRunError(f"ladder_taps: no value for {name}")
        taps.append(figures[key])
    return taps, figures["v(c32)"]


# track-and-hold static error and its mismatch

HOLD_LEVELS_V = (0.1046875, 0.4046875, 0.6953125)


def hold_static(space):
    figures = space.run("hold_static", bench_text("track_hold_static"))
    low, middle, high, test = need(figures, ["low_error_mv", "column_error_mv", "high_error_mv", "test_error_mv"], "hold_static")
    space.currents_ma["hold amplifier, bias and switch drivers"] = figures.get("supply_ma", math.nan)
    return {"input_v": list(HOLD_LEVELS_V), "error_mv": [low, middle, high]}, test


# A mismatch sample needs only the code-32 centre of the second conversion, so it stops at 80 ns.
HOLD_STOP = ".tran 0.1n 200n 0 0.2n"
HOLD_SAMPLE_FIGURES = ("held_column", "column_error_mv")


def hold_sample_text():
    text = bench_text("track_hold_static")
    if HOLD_STOP not in text:
        raise BlockRunError(f"benches/track_hold_static.sp has no line {HOLD_STOP!r} to shorten")
    lines = [line for line in text.replace(HOLD_STOP, ".tran 0.1n 80n 0 0.2n").splitlines()
             if not line.startswith(".meas") or line.split()[2] in HOLD_SAMPLE_FIGURES]
    if sum(line.startswith(".meas") for line in lines) != len(HOLD_SAMPLE_FIGURES):
        raise BlockRunError("benches/track_hold_static.sp has changed shape: no column error at 79.9 ns to keep")
    return "\n".join(lines) + "\n"


def hold_sample(space, seed):
    """Held error at the code-32 centre through the column, one mismatch sample."""
    figures = space.run(f"hold_static_{seed}", hold_sample_text(), seed)
    return need(figures, ["column_error_mv"], f"hold_static_{seed}")[0]


# comparator residual offsets by bisection, fine and coarse in one deck

# The fine comparator runs as in comparator_offset (on T32 through the multiplexer, fine phases). A
# coarse comparator is added straight on T32, as in the coarse bank, with the coarse phases: on the
# tap until 17.5 ns, on held from 17.8 ns, strobe at 22.5 ns. The resolve run is left out.
FINE_DUT = "Xdut line held az_b tap_on held_on strobe out gate_a gate_b gate_a gate_b nbias vdda 0 comparator"
COARSE_DUT = """
* coarse comparator on T32, coarse phases
.param coarse_offset=0
Vheld_coarse held_coarse_source 0 {0.4+coarse_offset}
Rheld_coarse held_coarse_source held_coarse 300
Vaz_b_coarse az_b_coarse_source 0 pulse(0 {vdd} 17.5n 100p 100p 22.4n 40n)
Vtap_on_coarse tap_on_coarse_source 0 pulse({vdd} 0 17.65n 100p 100p 22.25n 40n)
Vheld_on_coarse held_on_coarse_source 0 pulse(0 {vdd} 17.8n 100p 100p 22.1n 40n)
Vstrobe_coarse strobe_coarse_source 0 pulse(0 {vdd} 22.5n 100p 100p 17.4n 40n)
Raz_b_coarse az_b_coarse_source az_b_coarse 200
Rtap_on_coarse tap_on_coarse_source tap_on_coarse 200
Rheld_on_coarse held_on_coarse_source held_on_coarse 200
Rstrobe_coarse strobe_coarse_source strobe_coarse 200
Xcoarse t32 held_coarse az_b_coarse tap_on_coarse held_on_coarse strobe_coarse out_coarse
+ gate_a_coarse gate_b_coarse gate_a_coarse gate_b_coarse nbias vdda 0 comparator
* segment decoder input and wire estimate
Xload_coarse out_coarse vddd 0 0 vddd vddd load_out_coarse sky130_fd_sc_hd__nand2_1
Cout_coarse out_coarse 0 5f
"""
TAP_NAMES = ["vrefl"] + [f"t{k}" for k in range(1, 64)] + ["vrefh"]

# Each window is centred on its comparator's offset from the sample's own T32, so the ladder's
# mismatch does not widen it. The lets go to the constant plot, where every transient sees them.
OFFSETS_CONTROL = """.control
op
{prints}
save out out_coarse vdda t32
let fine_centre = {fine_centre_mv}m + v(t32) - 0.4
let coarse_centre = {coarse_centre_mv}m + v(t32) - 0.4
set fine_centre = $&fine_centre
set coarse_centre = $&coarse_centre
setplot const
let low = $fine_centre - {half_window_mv}m
let high = $fine_centre + {half_window_mv}m
let coarse_low = $coarse_centre - {half_window_mv}m
let coarse_high = $coarse_centre + {half_window_mv}m
let step = 0
while step < {steps}
  let middle = (low + high)/2
  let coarse_middle = (coarse_low + coarse_high)/2
  alterparam held_offset = $&middle
  alterparam coarse_offset = $&coarse_middle
  reset
  tran 20p 40n 0 {step_limit}
  let last = length(v(out)) - 1
  if v(out)[last] > v(vdda)[last]/2
    let high = middle
  else
    let low = middle
  end
  if v(out_coarse)[last] > v(vdda)[last]/2
    let coarse_high = coarse_middle
  else
    let coarse_low = coarse_middle
  end
  let step = step + 1
end
let fine_trip_mv = 500*(low + high)
let coarse_trip_mv = 500*(coarse_low + coarse_high)
echo "fine_trip_mv = $&fine_trip_mv"
echo "coarse_trip_mv = $&coarse_trip_mv"
quit
.endc
.end
"""


# A bisection reads only the latched output at the end of each run, so 200 ps is enough. Against 50 ps
# it halves the time and moves a trip by one bisection step at most (doc/design_notes.md, Benches).
BISECTION_STEP_LIMIT = "200p"


def offsets_text(centre_mv, half_window_mv, steps, step_limit=BISECTION_STEP_LIMIT):
    text = bench_text("comparator_offset")
    netlist, found, _ = text.partition("\n.control")
    if not found or FINE_DUT not in netlist:
        raise BlockRunError("benches/comparator_offset.sp has changed shape: no fine comparator and control section to extend")
    prints = "\n".join(f"print v({name})" for name in TAP_NAMES + ["c32"])
    control = OFFSETS_CONTROL.format(prints=prints, fine_centre_mv=centre_mv[0], coarse_centre_mv=centre_mv[1],
                                     half_window_mv=half_window_mv, steps=steps, step_limit=step_limit)
    return netlist + "\n" + COARSE_DUT + "\n" + control


def trip_offsets(figures, centre_mv, half_window_mv, steps, run):
    """Fine and coarse offsets (mV) against T32 from the trips against 0.4 V, with the ladder's taps.

    A trip in an end bin of its window may lie outside it, so it fails."""
    fine_trip_mv, coarse_trip_mv = need(figures, ["fine_trip_mv", "coarse_trip_mv"], run)
    taps = need(figures, [f"v({name})" for name in TAP_NAMES], run)
    c32 = need(figures, ["v(c32)"], run)[0]
    bin_mv = 2 * half_window_mv / 2**steps
    offsets = []
    for name, trip_mv, centre in (("fine", fine_trip_mv, centre_mv[0]), ("coarse", coarse_trip_mv, centre_mv[1])):
        offset_mv = trip_mv + 1e3 * (MIDDLE_V - taps[32])
        if abs(offset_mv - centre) > half_window_mv - bin_mv:
            raise BlockRunError(f"{run}: the {name} comparator's offset of {offset_mv:.3f} mV is at the edge of its "
                                f"window, {centre:.3f} mV +- {half_window_mv:g} mV")
        offsets.append(offset_mv)
    return offsets[0], offsets[1], taps, c32


def comparator_offsets(space, seed=None, centre_mv=(0.0, 0.0), half_window_mv=8.0, steps=8, step_limit=BISECTION_STEP_LIMIT):
    """Residual offsets of a fine and a coarse comparator (mV), the ladder's taps T0..T64 and C32."""
    name = "comparator_offsets" if seed is None else f"comparator_offsets_{seed}"
    figures = space.run(name, offsets_text(centre_mv, half_window_mv, steps, step_limit), seed)
    return trip_offsets(figures, centre_mv, half_window_mv, steps, name)


# The fine comparators in their bank. With held at a fine comparator's own tap, the other eight
# plates land on held from taps up to four LSB away, and a decision in the bank came out up to 2 mV
# from the lone comparator's, in step with the comparator's place in the bank (doc/design_notes.md,
# Model). The whole fine bank sits on the multiplexer's lines, and the ladder's references are lowered
# by j LSB, so that fine j's tap lies on T32's level (0.4 V) with the other taps round it as in the
# converter at T(8s + j). Held is bisected in the window of comparator_offset about 0.4 V, so every
# level that held takes stays in the model's calibration set.
BANK_POSITIONS = (0, 4, 8)
BANK_DUT = """Xbank line line1 line2 line3 line4 line5 line6 line7 line8 held az_b tap_on held_on strobe
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 nbias vdda 0 fine_bank
* encoder inputs and wire estimates
""" + "".join(f"Cout{j} out{j} 0 7f\n" for j in range(9))
BANK_CONTROL = """.control
save {saves} vdda
{bisections}
quit
.endc
.end
"""
BANK_BISECTION = """alterparam ref_shift = {shift}
reset
op
let tap = v(t{tap})
set tap = $&tap
setplot const
let low = $tap - 0.4 - {half_window_mv}m
let high = $tap - 0.4 + {half_window_mv}m
let step = 0
while step < {steps}
  let middle = (low + high)/2
  alterparam held_offset = $&middle
  reset
  tran 20p 40n 0 {step_limit}
  let last = length(v(out{position})) - 1
  if v(out{position})[last] > v(vdda)[last]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let bank_trip = 500*(low + high) - 1000*($tap - 0.4)
echo "bank_trip{position}_mv = $&bank_trip"
"""


def bank_text(half_window_mv=8.0, steps=8, step_limit=BISECTION_STEP_LIMIT):
    text = bench_text("comparator_offset")
    netlist, found, _ = text.partition("\n.control")
    lone = FINE_DUT + "\n* encoder input and wire estimate\nXload out vddd 0 0 vddd vddd load_out sky130_fd_sc_hd__nand2_1\nCout out 0 5f\n"
    references = "Vrefl vrefl 0 0.1\nVrefh vrefh 0 0.7\n"
    include = ".include ../netlist/comparator.spice\n"
    if not found or lone not in netlist or references not in netlist or include not in netlist:
        raise BlockRunError("benches/comparator_offset.sp has changed shape: no lone fine comparator, references and includes to replace")
    netlist = netlist.replace(lone, BANK_DUT).replace(include, include + ".include ../netlist/fine_bank.spice\n")
    netlist = netlist.replace(references, ".param ref_shift=0\nVrefl vrefl 0 {0.1-ref_shift}\nVrefh vrefh 0 {0.7-ref_shift}\n")
    bisections = "".join(BANK_BISECTION.format(shift=position * LSB, tap=32 + position, position=position,
                                               half_window_mv=half_window_mv, steps=steps, step_limit=step_limit)
                         for position in BANK_POSITIONS)
    saves = " ".join(f"out{position}" for position in BANK_POSITIONS)
    return netlist + "\n" + BANK_CONTROL.format(saves=saves, bisections=bisections)


def bank_offsets(space, lone_offset_mv, half_window_mv=8.0, steps=8):
    """Each fine comparator's decision in the bank against the lone comparator's offset (mV), j = 0..8,
    interpolated between the positions that the bank run bisects."""
    figures = space.run("fine_bank_offsets", bank_text(half_window_mv, steps))
    trips = need(figures, [f"bank_trip{position}_mv" for position in BANK_POSITIONS], "fine_bank_offsets")
    bin_mv = 2 * half_window_mv / 2**steps
    for position, trip in zip(BANK_POSITIONS, trips):
        if abs(trip) > half_window_mv - bin_mv:
            raise BlockRunError(f"fine_bank_offsets: fine {position}'s decision {trip:.3f} mV from its tap is at the edge of "
                                f"its window of +-{half_window_mv:g} mV")
    return [float(value) - lone_offset_mv for value in np.interp(np.arange(9), BANK_POSITIONS, trips)]


# held at the coarse and the fine strobe, with both banks switching

# held_settling's column steps to 0.1 V, 0.7 V, 0.1 V and 0.4 V, then takes the centres of these codes,
# on both sides of the mean taps T20 and T44 of segments 2 and 5. They are calibration levels of the model.
KICK_CODES = (17, 22, 41, 46)


def code_centre_v(code):
    return VREFL + (code + 0.5) * LSB


def held_settling(space, taps, hold_error):
    """The coarse terms, and the fine capacitors' kick on held at the fine strobe by direction."""
    figures = space.run("held_settling", bench_text("held_settling"), minutes=20)
    up_strobe, up_fine, up_end, down_strobe, down_fine, down_end = need(
        figures, ["up_strobe", "up_fine", "up_end", "down_strobe", "down_fine", "down_end"], "held_settling")
    settling, lag_mv = coarse_terms(up_strobe, up_end, down_strobe, down_end)
    return settling, lag_mv, kick_terms(taps, hold_error, kick_steps(figures))


def kick_steps(figures):
    """(column input, selected segment, held at the fine strobe) of each conversion that the kick is read from.

    The segment register is real, so each conversion must have selected exactly one segment (the deck
    gives the count of high lines and the index of the selected one, in units of vddd). The kick follows
    the segment that was selected: with a front end whose range is squeezed, code 17's conversion may
    select segment 3, and its share is then read against segment 3's mean tap."""
    up_fine, down_fine = need(figures, ["up_fine", "down_fine"], "held_settling")
    steps = [(0.1, 0, down_fine), (0.7, 7, up_fine)]
    for code in KICK_CODES:
        fine_v, selected, hot = need(figures, [f"code{code}_fine", f"code{code}_selected", f"code{code}_hot"], "held_settling")
        segment = int(round(selected))
        if abs(hot - 1) > 0.5 or abs(selected - segment) > 0.25 or not 0 <= segment < 8:
            raise BlockRunError(f"held_settling: the conversion of code {code} did not select one segment "
                                f"({hot:.2f} lines high, index {selected:.2f}, in units of vddd)")
        steps.append((code_centre_v(code), segment, fine_v))
    return steps


def kick_terms(taps, hold_error, steps):
    """Share of (mean tap - held) left on held at the fine strobe, for held pushed up (mean tap above)
    and pulled down, each as a table over the mean taps of its steps.

    Each step is (column input, selected segment, held at the fine strobe). The share is taken against
    the kick-free level, the input plus the track-and-hold's static error, and not against held at the
    end of the conversion, which still carries the slow part of the kick."""
    points = {"pushed_up": {}, "pulled_down": {}}
    for input_v, segment, fine_v in steps:
        free_v = input_v + 1e-3 * float(np.interp(input_v, hold_error["input_v"], hold_error["error_mv"]))
        mean_v = float(np.mean(taps[8 * segment: 8 * segment + 9]))
        if abs(mean_v - free_v) < LSB:
            raise BlockRunError(f"held_settling: held at {free_v:.4f} V is too near its segment's mean tap for a kick share")
        direction = "pushed_up" if mean_v > free_v else "pulled_down"
        points[direction].setdefault(mean_v, []).append((fine_v - free_v) / (mean_v - free_v))
    terms = {}
    for direction, table in points.items():
        if not table:
            raise BlockRunError(f"held_settling has no step with held {direction.replace('_', ' ')}")
        # two steps of one direction in one segment (only when conversions selected other segments
        # than their codes') give that segment the mean of their shares
        levels = sorted(table)
        terms[f"{direction}_level_v"] = levels
        terms[f"{direction}_share"] = [float(np.mean(table[level])) for level in levels]
    return terms


def coarse_terms(up_strobe_v, up_end_v, down_strobe_v, down_end_v):
    """lag = constant + settling (mid-range - held), through the rising and the falling step."""
    up_lag_mv, down_lag_mv = 1e3 * (up_strobe_v - up_end_v), 1e3 * (down_strobe_v - down_end_v)
    up_step_mv, down_step_mv = 1e3 * (MIDDLE_V - up_end_v), 1e3 * (MIDDLE_V - down_end_v)
    if abs(up_step_mv - down_step_mv) < 1.0:
        raise BlockRunError("held_settling's two steps end at the same level: no settling term to fit")
    settling = (up_lag_mv - down_lag_mv) / (up_step_mv - down_step_mv)
    return float(settling), float(up_lag_mv - settling * up_step_mv)


# fine auto-zero residue: constant, self and common terms fitted over the measured conversions

def fine_residue(space, taps):
    text = bench_text("fine_residue")
    listed = re.search(r"codes ([\d, ]+)", text.partition("\n")[0])
    if not listed:
        raise BlockRunError("benches/fine_residue.sp does not list its codes in its title")
    codes = [int(code) for code in listed.group(1).split(",")]
    figures = space.run("fine_residue", text, minutes=30)
    values = [[need(figures, [f"residue_{index}_{line}_mv"], "fine_residue")[0] for line in range(9)]
              for index in range(1, len(codes) + 1)]
    return residue_terms(codes, taps, values)


def residue_terms(codes, taps, values_mv):
    """constant + self (held - own tap) + common (held - mean tap of the segment), fitted to each
    capacitor's tap-side error (mV) at the code centres; also the rms of what the fit leaves."""
    rows, measured = [], []
    for code, errors in zip(codes, values_mv):
        segment = min(code // 8, 7)
        held = VREFL + (code + 0.5) * LSB
        lines = taps[8 * segment: 8 * segment + 9]
        if len(errors) != len(lines):
            raise BlockRunError(f"code {code}: {len(errors)} residues for {len(lines)} fine lines")
        for tap, error in zip(lines, errors):
            rows.append([1.0, held - tap, held - float(np.mean(lines))])
            measured.append(error)
    rows, measured = np.array(rows), np.array(measured)
    coefficients, *_ = np.linalg.lstsq(rows, measured, rcond=None)
    constant_mv, self_mv_per_v, common_mv_per_v = coefficients
    left = measured - rows @ coefficients
    return {"constant_mv": float(constant_mv), "self": float(self_mv_per_v) * 1e-3, "common": float(common_mv_per_v) * 1e-3}, \
        float(np.sqrt(np.mean(left ** 2)))


# tracking: held error of a moving input against its slope and the previous sample

# The first 40 conversions of the track-and-hold's sine run: enough for three coefficients, at a third of its time.
SINE_FIRST_NS = 80.0
SINE_SAMPLES = 40
CONVERSION_NS = 40.0
HOLD_EDGE_NS = 15.0
FINE_STROBE_NS = 37.5
SINE_STOP = ".tran 0.1n 5200n 0 0.2n"


def tracking(space, hold_error):
    text = bench_text("track_hold_sine")
    if SINE_STOP not in text:
        raise BlockRunError(f"benches/track_hold_sine.sp has no line {SINE_STOP!r} to shorten")
    stop_ns = SINE_FIRST_NS + CONVERSION_NS * (SINE_SAMPLES + 1)
    space.run("track_hold_sine", text.replace(SINE_STOP, f".tran 0.1n {stop_ns:.0f}n 0 0.2n"), minutes=20)
    waves = rawfile.read(space.directory / "track_hold_sine.raw")
    for name in ("time", "v(held)"):
        if name not in waves:
            raise BlockRunError(f"track_hold_sine.raw has no vector {name}")
    time = waves["time"]
    start_s = (SINE_FIRST_NS + CONVERSION_NS * np.arange(SINE_SAMPLES)) * 1e-9
    if time[-1] < start_s[-1] + FINE_STROBE_NS * 1e-9:
        raise BlockRunError("track_hold_sine stopped before its last sample")

    # The error is taken against the column source, as the staircase's inputs are: the 2 kOhm column and
    # whatever loads it belong to the converter.
    source = re.search(r"^Vcolumn column 0 sin\(([\d.]+) ([\d.]+) ([\d.]+)meg\)", text, re.MULTILINE)
    if not source:
        raise BlockRunError("benches/track_hold_sine.sp has no sine source on the column to read")
    centre_v, amplitude_v, frequency_hz = float(source.group(1)), float(source.group(2)), 1e6 * float(source.group(3))
    hold_s = start_s + HOLD_EDGE_NS * 1e-9
    angle = 2 * np.pi * frequency_hz * hold_s
    sampled_v = centre_v + amplitude_v * np.sin(angle)
    slope_v_per_ns = 1e-9 * 2 * np.pi * frequency_hz * amplitude_v * np.cos(angle)
    held_v = np.interp(start_s + FINE_STROBE_NS * 1e-9, time, waves["v(held)"])

    return tracking_terms(sampled_v, slope_v_per_ns, held_v, hold_error)


def tracking_terms(sampled_v, slope_v_per_ns, held_v, hold_error):
    """Held error beyond the static one, at the fine decision, fitted as constant + slope + value x slope
    + previous sample. The constant is left out of the model, since the static error carries it."""
    static_mv = np.interp(sampled_v, hold_error["input_v"], hold_error["error_mv"])
    error_mv = 1e3 * (held_v - sampled_v) - static_mv
    previous_mv = 1e3 * (sampled_v[:-1] - sampled_v[1:])
    value_slope = (sampled_v[1:] - MIDDLE_V) * slope_v_per_ns[1:]
    basis = np.column_stack([np.ones(len(previous_mv)), slope_v_per_ns[1:], value_slope, previous_mv])
    (constant, slope, value_slope_mv, previous), *_ = np.linalg.lstsq(basis, error_mv[1:], rcond=None)
    return {"previous": float(previous), "slope_mv_per_v_per_ns": float(slope),
            "value_slope_mv_per_v2_per_ns": float(value_slope_mv)}, {"tracking_constant_mv": float(constant)}


def noise(space):
    figures = space.run("comparator_noise", bench_text("comparator_noise"), minutes=5)
    space.currents_ma["one comparator in auto-zero"] = figures.get("comparator_ma", math.nan)
    return need(figures, ["noise_mv"], "comparator_noise")[0]


# The servo holds held at the reference in the hold phase. Further off, the amplifier's operating
# point is not the one that a conversion at mid-range sees.
HELD_FROM_REFERENCE_MV = 5.0


def hold_noise(space):
    figures = space.run("hold_noise", bench_text("hold_noise"), minutes=5)
    return hold_noise_terms(figures, space.temperature_c)


def hold_noise_terms(figures, temperature_c):
    """The hold amplifier's part of the noise at held, without the kT/C of C_H that the model adds."""
    distance_mv = need(figures, ["held_from_reference_mv"], "hold_noise")[0]
    if abs(distance_mv) > HELD_FROM_REFERENCE_MV:
        raise BlockRunError(f"hold_noise: held sits {distance_mv:.2f} mV from the reference in the hold phase, "
                            f"more than {HELD_FROM_REFERENCE_MV:g} mV")
    track_mv, hold_mv = need(figures, ["track_noise_mv", "hold_noise_mv"], "hold_noise")
    kt_over_c_mv = 1e3 * math.sqrt(1.380649e-23 * (temperature_c + 273.15) / HOLD_CAPACITANCE_F)
    return math.sqrt(max(track_mv**2 + hold_mv**2 - kt_over_c_mv**2, 0.0))


# parameters of one corner

def nominal(space, with_tracking=True):
    """The model's parameters from nominal block runs, with the mismatch sigmas still zero."""
    taps, c32 = ladder_taps(space)
    hold_error, test_error = hold_static(space)
    residue, residue_fit_mv = fine_residue(space, taps)
    offset_mv, coarse_offset_mv, _, _ = comparator_offsets(space)
    position_mv = bank_offsets(space, offset_mv)
    parameters = {
        "corner": space.corner,
        "temperature_c": space.temperature_c,
        "vrefl": VREFL,
        "lsb_v": LSB,
        "taps_v": taps,
        "c32_v": c32,
        "ladder_unit_sigma": 0.0,
        "hold_capacitance_f": HOLD_CAPACITANCE_F,
        "hold_error": hold_error,
        "test_path_error_mv": test_error,
        "hold_sigma_mv": 0.0,
        "tracking": {"previous": 0.0, "slope_mv_per_v_per_ns": 0.0, "value_slope_mv_per_v2_per_ns": 0.0},
        "coarse_settling": 0.0,
        "coarse_lag_mv": 0.0,
        "comparator": {"offset_mean_mv": offset_mv, "coarse_offset_mean_mv": coarse_offset_mv,
                       "offset_sigma_mv": 0.0, "coarse_offset_sigma_mv": 0.0, "fine_position_mv": position_mv},
        "fine_residue": residue,
        "fine_kick": None,
        "noise_mv_rms": noise(space),
        "hold_noise_mv_rms": hold_noise(space),
        "noise_is_estimate": True,
    }
    notes = {"residue_fit_rms_mv": residue_fit_mv}
    parameters["coarse_settling"], parameters["coarse_lag_mv"], parameters["fine_kick"] = held_settling(space, taps, hold_error)
    if with_tracking:
        parameters["tracking"], tracking_notes = tracking(space, hold_error)
        notes.update(tracking_notes)
    return parameters, notes


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1))


def ladder_unit_sigma(nominal_taps, sample_taps):
    """Relative sigma of one ladder unit from mismatch samples of the taps T0..T64.

    Each unit's share of its own ladder is compared with the nominal one, which leaves out the
    common current. Unit 32 is left out, since it is built of two halves. Normalising by the sample's
    own mean unit takes 1/64 of the variance, which the last factor puts back."""
    def shares(taps):
        units = np.delete(np.diff(np.asarray(taps, dtype=float), axis=-1), 32, axis=-1)
        return units / ((np.asarray(taps)[..., -1:] - np.asarray(taps)[..., :1]) / 64)

    sample_taps = np.asarray(sample_taps, dtype=float)
    if sample_taps.ndim != 2 or sample_taps.shape[1] != 65 or len(sample_taps) < 2:
        raise BlockRunError("ladder mismatch needs at least two samples of 65 taps")
    deviations = shares(sample_taps) - shares(nominal_taps)
    return float(np.sqrt(np.mean(deviations**2) * 64 / 63))


# Samples bisect 6 steps over +-4 mV about the nominal offsets, a 0.125 mV bin (0.036 mV rms)
# against the nominal run's 8 steps over +-8 mV.
SAMPLE_STEPS = 6
SAMPLE_HALF_WINDOW_MV = 4.0
SAMPLE_STEP_LIMIT = BISECTION_STEP_LIMIT


def with_mismatch(space, parameters, samples, first_seed):
    """Mismatch sigmas of the fine and coarse comparators' offsets, the held error and the ladder's
    units, from the kit's mismatch section."""
    centre_mv = (parameters["comparator"]["offset_mean_mv"], parameters["comparator"]["coarse_offset_mean_mv"])
    offsets, coarse, held, taps = [], [], [], []
    for seed in range(first_seed, first_seed + samples):
        fine_mv, coarse_mv, sample_taps, _ = comparator_offsets(space, seed, centre_mv, SAMPLE_HALF_WINDOW_MV, SAMPLE_STEPS,
                                                                   SAMPLE_STEP_LIMIT)
        offsets.append(fine_mv)
        coarse.append(coarse_mv)
        taps.append(sample_taps)
        held.append(hold_sample(space, seed))
    parameters = dict(parameters)
    parameters["comparator"] = dict(parameters["comparator"], offset_sigma_mv=sigma(offsets), coarse_offset_sigma_mv=sigma(coarse))
    parameters["hold_sigma_mv"] = sigma(held)
    parameters["ladder_unit_sigma"] = ladder_unit_sigma(parameters["taps_v"], taps)
    return parameters, {"offset_samples_mv": offsets, "coarse_offset_samples_mv": coarse, "held_samples_mv": held}


def write(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
    return Path(path)


def main(argv=None):
    """Nominal parameters of the corner that signoff sets, written as JSON (for runs by hand)."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--out", default="parameters.json")
    parser.add_argument("--samples", type=int, default=0)
    arguments = parser.parse_args(argv)
    try:
        space = Workspace()
        parameters, notes = nominal(space)
        if arguments.samples:
            parameters, more = with_mismatch(space, parameters, arguments.samples, 1001)
            notes.update(more)
    except (BlockRunError, rawfile.RawFileError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    write(parameters, space.directory / arguments.out)
    for name, value in notes.items():
        print(f"note {name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
