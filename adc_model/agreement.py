"""Model against transistors: the frozen model's transition levels, bracketed on the whole converter in one run.

ngspice runs the converter from enable in pipe mode and stops in the hold phase of every conversion, so
that the next input can follow the codes already read. Each transition is walked from the model's level in
0.05 LSB steps until its code flips, and two transitions take turns, since a code is read one conversion
after its own. The parameters and every predicted level are written to the run folder before the converter
starts, and the walk reads its levels back from there.

The model is judged only on transitions that none of its block runs has seen. The calibration set is every
level at which a block run that the model is fitted on puts held or a comparator's input:

- held_settling: the column at 0.1, 0.7, 0.1 and 0.4 V (0.4 V is exactly T32), and the kick steps at the
  centres of codes 17, 22, 41 and 46, on both sides of a segment's mean tap.
- track_hold_static: the centres of codes 0, 32 and 63, and the self-test path on C32 (code 32's centre).
- fine_residue: the centres of codes 27, 24, 28, 31, 0, 7, 56 and 63. Code 27 is a warm-up that no fit
  reads, but held still sits there for a conversion, so it counts.
- comparator_offset, with the fine and with the coarse phases: the tap T32, with held bisected within
  8 mV of it (codes 31 and 32).
- fine_bank_offsets: fine 0, 4 and 8 of the whole bank, each with its tap moved onto T32's level by
  lowering both references, and held bisected within 8 mV of 0.4 V as in comparator_offset.
- comparator_noise and hold_noise: held and the column at 0.4 V.

The sine run of track_hold_sine sweeps every level, but it gives only the tracking terms (the held error
against the input's slope and the previous sample), and this bench leaves it out because its inputs stand
still. The ladder's operating point gives every tap and puts held nowhere.

A transition T(n) is a validation transition when neither code n-1 nor code n is a calibration code and
T(n) is no calibration level. Of the nine transitions walked before (T1, T8, T16, T24, T32, T40, T48, T56
and T63) only the segment edges T16, T40 and T48 pass, and they stay because they are the only edges that
pass: T8, T24, T32 and T56 lie next to codes 7, 24, 31 and 56, and T1 and T63 next to codes 0 and 63.

Fine j in segment s sits on T(8s + j), so an interior transition has its fine fixed (T9 to T15 are fine 1
to 7 of segment 1, T49 to T55 those of segment 6). An edge T(8k) is decided by fine 0 of segment k when
the coarse bank flips below both fine levels, by fine 8 of segment k-1 when it flips above both, and by the
coarse comparator itself when it flips between them. The nominal die's coarse bank says which, at the
model's level of each edge. Below mid-scale the only validation edge is T16, so fine 0 and fine 8 can never
both be reached there. Above it T40 and T48 share the coarse bank's bias, so they give the same one or
none. Which it is depends on the corner's parameters, so the bench prints the comparator that decides
each walked transition, and each position that a half misses with the decision that took its place."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from adc_measure.converter_deck import deck
from adc_measure.staircase import (
    CLOCKS_PER_CONVERSION,
    CODE_BITS,
    FIRST_TEST_CLOCKS,
    LSB,
    READ_AFTER_CONVERSION_CLOCKS,
    SELF_TEST_CONVERSIONS,
    VREFL,
    Schedule,
)

from . import blocks
from .comparators import coarse_decisions
from .converter import convert
from .dies import COARSE_COUNT, FINE_COUNT, nominal_dies
from .front_end import coarse_settling_v, column_held_v
from .logic import segment_decoder
from .parameters import ParameterError, parameters_from_dict
from .runs import worst
from .transfer import transitions

CODES = 64
MIDDLE_CODE = 32


def code_centre_v(code):
    return VREFL + (code + 0.5) * LSB


def ideal_transition_v(transition):
    return VREFL + transition * LSB


def point(volts):
    return (volts, volts)


# calibration set: input ranges (low, high) in V, by block run
CALIBRATION_V = {
    "held_settling": [point(0.1), point(0.7), point(0.4)] + [point(code_centre_v(code)) for code in (17, 22, 41, 46)],
    "track_hold_static": [point(code_centre_v(code)) for code in (0, 32, 63)],
    "fine_residue": [point(code_centre_v(code)) for code in (27, 24, 28, 31, 0, 7, 56, 63)],
    "comparator_offset": [(0.4 - 8e-3, 0.4 + 8e-3)],
    "comparator_noise": [point(0.4)],
    "hold_noise": [point(0.4)],
}
# decks print their levels to 1 uV
DECK_TOLERANCE_V = 2e-6


def calibration_ranges():
    return [span for spans in CALIBRATION_V.values() for span in spans]


def calibration_codes():
    """Codes whose span, ends included, holds a calibration level."""
    return sorted({code for low, high in calibration_ranges() for code in range(CODES)
                   if low <= ideal_transition_v(code + 1) + 1e-12 and high >= ideal_transition_v(code) - 1e-12})


def is_calibration_level(volts):
    return any(low - 1e-12 <= volts <= high + 1e-12 for low, high in calibration_ranges())


def passes(transition):
    codes = calibration_codes()
    return (transition - 1 not in codes and transition not in codes
            and not is_calibration_level(ideal_transition_v(transition)))


# Fine 1 to 7 of segments 1 and 6, the three edges that pass, and one or two in each other segment,
# T30 and T58 beside the T31 and T57 that the old kick fit missed.
VALIDATION = (4, 9, 10, 11, 12, 13, 14, 15, 16, 20, 26, 30,
              36, 40, 44, 48, 49, 50, 51, 52, 53, 54, 55, 58)


def check_validation(validation=VALIDATION):
    stray = [n for n in validation if not passes(n)]
    if stray:
        raise blocks.BlockRunError(f"{', '.join(f'T{n}' for n in stray)} lie on the calibration set")


# levels that the decks of the block runs put held or the column at
LEVEL_SOURCES = {
    "held_settling": r"^Vcolumn\s+column\s+0\s+pwl\s*\(",
    "track_hold_static": r"^Vcolumn\s+column\s+0\s+pwl\s*\(",
    "fine_residue": r"^Vheld\s+held_source\s+0\s+pwl\s*\(",
    "comparator_noise": r"^Vheld\s+held\s+0\s+(?:dc\s+)?",
    "hold_noise": r"^Vcolumn\s+column\s+0\s+(?:dc\s+)?",
}
BISECTION = (r"\{0\.4\+held_offset\}", r"^let low = -8m$", r"^let high = 8m$")


def source_levels(text, start):
    """Values of a PWL or DC source whose line starts as given, continuation lines included; None if unread."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(start, line, re.IGNORECASE)
        if not match:
            continue
        body = line[match.end():]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            body += " " + more[1:]
        words = body.partition(")")[0].split() if match.group(0).rstrip().endswith("(") else body.split()[:1]
        values = words[1::2] if len(words) > 1 else words
        try:
            return [float(value) for value in values] or None
        except ValueError:
            return None
    return None


def deck_levels(read=blocks.bench_text):
    """Levels that each block run's deck puts held or the column at, read from the decks themselves."""
    found = {}
    for name, start in LEVEL_SOURCES.items():
        levels = source_levels(read(name), start)
        if not levels:
            raise blocks.BlockRunError(f"benches/{name}.sp has no source whose levels could be read")
        found[name] = levels
    text = read("comparator_offset")
    if not all(re.search(pattern, text, re.MULTILINE) for pattern in BISECTION):
        raise blocks.BlockRunError("benches/comparator_offset.sp no longer bisects held within 8 mV of 0.4 V")
    return found


def check_decks(read=blocks.bench_text):
    """Fail when a block run puts held at a level that the calibration set leaves out."""
    outside = [f"{name} at {volts:.6f} V" for name, levels in deck_levels(read).items() for volts in levels
               if not any(low - DECK_TOLERANCE_V <= volts <= high + DECK_TOLERANCE_V for low, high in CALIBRATION_V[name])]
    if outside:
        raise blocks.BlockRunError(f"levels outside the calibration set: {', '.join(outside)}")


# frozen predictions

PARAMETERS = "parameters.json"
PREDICTIONS = "predictions.json"
# just above and below a level, well inside the model's narrowest interval
NEAR_V = 1e-6


@dataclass(frozen=True)
class Prediction:
    transition: int
    model_v: float
    segment: int
    # fine index that decides, or None where the coarse comparator does
    fine: int | None = None

    @property
    def ideal_v(self):
        return ideal_transition_v(self.transition)

    @property
    def half(self):
        return "below mid-scale" if self.transition < MIDDLE_CODE else "above mid-scale"

    @property
    def decided_by(self):
        if self.fine is None:
            return f"coarse {self.segment}"
        return f"fine {self.fine} of segment {self.segment}"

    @property
    def reason(self):
        if self.fine is None:
            return f"at T{self.transition} the nominal die's coarse bank flips between the fine levels, so coarse {self.segment} decides"
        return f"at T{self.transition} the nominal die's coarse bank selects segment {self.segment}, so {self.decided_by} decides"


def selected_segment(model, dies, input_v):
    """Segment that the nominal die's coarse bank selects for a steady input."""
    inputs = np.full((1, 1), input_v)
    coarse = column_held_v(model, dies, inputs, inputs) + coarse_settling_v(model, inputs, inputs)
    thermometer = coarse_decisions(dies.taps_v[:, None, :], coarse, dies.coarse_offset_v[:, None, :], dies.stuck[:, None, :COARSE_COUNT])
    return int(np.argmax(segment_decoder(thermometer)[0, 0]))


def decision(model, dies, transition, level_v):
    """The comparator that decides a transition of the nominal die at its level."""
    below, above = selected_segment(model, dies, level_v - NEAR_V), selected_segment(model, dies, level_v + NEAR_V)
    codes = [int(convert(model, dies, [volts], previous_v=volts)[0, 0]) for volts in (level_v - NEAR_V, level_v + NEAR_V)]
    if codes != [transition - 1, transition]:
        raise blocks.BlockRunError(f"the model gives codes {codes[0]} and {codes[1]} either side of its own T{transition}")
    if below != above:
        return Prediction(transition, level_v, above)
    fine = transition - 8 * above
    if not 0 <= fine < FINE_COUNT:
        raise blocks.BlockRunError(f"the model's coarse bank selects segment {above} at T{transition}, which no fine line reaches")
    return Prediction(transition, level_v, above, fine)


def predict(parameters, validation=VALIDATION):
    """Each validation transition's level on the nominal die, and the comparator that decides it."""
    model = parameters_from_dict(parameters)
    dies = nominal_dies(model)
    levels = transitions(model, dies)[0]
    predictions = []
    for n in validation:
        level = float(levels[n - 1])
        if not math.isfinite(level):
            raise blocks.BlockRunError(f"the model has no T{n}")
        predictions.append(decision(model, dies, n, level))
    return predictions


def write_predictions(predictions, corner, path):
    data = {"corner": corner, "parameters": PARAMETERS, "transitions": [asdict(item) for item in predictions]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_predictions(path, validation=VALIDATION):
    try:
        data = json.loads(Path(path).read_text())
        rows = data["transitions"]
        predictions = [Prediction(int(row["transition"]), float(row["model_v"]), int(row["segment"]),
                                  None if row["fine"] is None else int(row["fine"])) for row in rows]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise blocks.BlockRunError(f"{path} cannot be read as predictions: {error}") from error
    if [item.transition for item in predictions] != list(validation):
        raise blocks.BlockRunError(f"{path} does not hold the validation transitions in order")
    if not all(0 <= item.segment < 8 and item.fine in (None, *range(FINE_COUNT)) for item in predictions):
        raise blocks.BlockRunError(f"{path} names a segment or fine comparator that does not exist")
    if not all(math.isfinite(item.model_v) for item in predictions):
        raise blocks.BlockRunError(f"{path} holds a level that is not a number")
    return predictions


def coverage(predictions):
    """Transitions by half and fine position."""
    found = {"below mid-scale": {}, "above mid-scale": {}}
    for item in predictions:
        if item.fine is not None:
            found[item.half].setdefault(item.fine, []).append(item.transition)
    return found


def missing_positions(predictions):
    """(half, fine, reason) for each fine position that no validation transition of a half reaches."""
    found = coverage(predictions)
    missing = []
    for half, positions in found.items():
        edges = [item for item in predictions if item.half == half and item.transition % 8 == 0]
        for fine in range(FINE_COUNT):
            if fine in positions:
                continue
            if edges:
                reason = "; ".join(item.reason for item in edges)
            else:
                reason = "no validation transition is a segment edge"
            missing.append((half, fine, reason))
    return missing


# walk

STEP_LSB = 0.05
# a transition further than this from the model is left unresolved, which fails the bench
LARGEST_STEP = 8
LANES = 2
# the column takes the next input in the hold phase, after the hold edge at 15 ns
INPUT_AT_NS = 20.0
PERIOD_NS = 5.0


class StrayCode(blocks.BlockRunError):
    pass


class Walk:
    """Inputs from the model's level of one transition, 0.05 LSB a step towards the transistors' level."""

    def __init__(self, transition, predicted_v):
        self.transition = transition
        self.predicted_v = predicted_v
        self.issued = []
        self.offsets = []
        self.above = []

    @property
    def can_step(self):
        """Whether another input is worth a conversion: unresolved, within reach, and past its first read
        unless it has no input yet, since that read sets the direction."""
        return (not self.resolved and len(self.issued) <= LARGEST_STEP
                and (not self.issued or bool(self.above)))

    def step(self):
        offset = self.issued[-1] + (-STEP_LSB if self.above[0] else STEP_LSB) if self.issued else 0.0
        self.issued.append(offset)
        return offset

    def level_v(self, offset):
        return self.predicted_v + offset * LSB

    def record(self, offset, code, conversion):
        """One read, in the order of the inputs. Reads after the flip are checked and dropped."""
        if code not in (self.transition - 1, self.transition):
            raise StrayCode(f"conversion {conversion}: input {self.level_v(offset):.6f} V read code {code} while "
                            f"walking T{self.transition}, where only {self.transition - 1} and {self.transition} belong")
        if not self.resolved:
            self.offsets.append(offset)
            self.above.append(code == self.transition)

    @property
    def resolved(self):
        return len(set(self.above)) == 2

    @property
    def done(self):
        return self.resolved or len(self.offsets) > LARGEST_STEP

    @property
    def error_lsb(self):
        """Transistors' level less the model's, midway between the last two inputs; None if unresolved."""
        if not self.resolved:
            return None
        return 0.5 * (self.offsets[-1] + self.offsets[-2])


def transition_error_mv(transition, model_v, error_lsb):
    """Transistors' level of T(n), the model's level plus the walked error, less the ideal quantiser's."""
    return 1e3 * (model_v + error_lsb * LSB - ideal_transition_v(transition))


def worst_against_ideal(walks):
    """The walked transition farthest from the ideal quantiser, and its error in mV with its sign."""
    index, error_mv = worst([transition_error_mv(item.transition, item.predicted_v, item.error_lsb) for item in walks])
    return walks[index].transition, error_mv


class PipeSimulator:
    """ngspice in pipe mode, one command at a time, its output read up to a marker."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=deck_path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.started = False

    def command(self, text):
        self.count += 1
        marker = f"command_{self.count}_done"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line.rstrip())
        raise blocks.BlockRunError(f"ngspice ended during '{text}', see {self.log.name}")

    def advance(self, time_ns):
        if self.started:
            self.command("delete all")
        self.command(f"stop when time > {time_ns:.4f}n")
        lines = self.command("resume" if self.started else "run")
        self.started = True
        # an XSPICE model that cannot load leaves its instance dead while the run goes on
        failed = [line.strip() for line in lines if "failed to load" in line or "Cannot open shared library" in line]
        if failed:
            raise blocks.BlockRunError(f"{failed[0]} (see {self.log.name})")
        if not any("condition met" in line for line in lines):
            raise blocks.BlockRunError(f"the run did not reach {time_ns:.1f} ns, see {self.log.name}")

    def values(self, names_at):
        """Node voltages at given times, by meas."""
        found = {}
        for name, node, time_ns in names_at:
            for line in self.command(f"meas tran {name} find v({node}) at={time_ns:.4f}n"):
                match = re.match(rf"^\s*{name}\s*=\s*(\S+)", line)
                if match:
                    found[name] = float(match.group(1))
            if name not in found:
                raise blocks.BlockRunError(f"no value of v({node}) at {time_ns:.3f} ns, see {self.log.name}")
        return found

    def cpu_s(self):
        """CPU time of ngspice so far, user and system, from /proc; NaN where there is none."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return math.nan

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            self.log.close()


def interactive_deck(schedule, first_level_v):
    """The converter's deck with a DC column source to alter, and without its measures and batch control."""
    text = deck(schedule, "Model agreement: the whole converter from enable, inputs walked across the model's transitions")
    text = re.sub(r"^Vcolumn column 0 pwl\(\n(?:\+.*\n)+", f"Vcolumn column 0 dc {first_level_v:.6f}\n", text, flags=re.MULTILINE)
    text = re.sub(r"^\.meas .*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"^\.control\n(?:.*\n)*?\.endc\n", "", text, flags=re.MULTILINE)
    if "Vcolumn column 0 dc" not in text or ".control" in text:
        raise blocks.BlockRunError("the converter deck has changed shape: no DC column source could be put in")
    return text


@dataclass(frozen=True)
class Timing:
    """Times of the conversions on the column, counted from the first."""

    first_column_ns: float
    period_ns: float = PERIOD_NS

    @property
    def conversion_ns(self):
        return CLOCKS_PER_CONVERSION * self.period_ns

    def read_ns(self, conversion):
        """Middle of the second clock of the next conversion, where the code is out and valid high."""
        return self.first_column_ns + (conversion + 1) * self.conversion_ns + READ_AFTER_CONVERSION_CLOCKS * self.period_ns

    def input_ns(self, conversion):
        """In the hold phase of the conversion before."""
        return self.first_column_ns + (conversion - 1) * self.conversion_ns + INPUT_AT_NS


def high(simulator, name, node, time_ns):
    values = simulator.values([(name, node, time_ns), (f"{name}_supply", "vdda", time_ns)])
    return values[name] > values[f"{name}_supply"] / 2


def start_column(simulator, period_ns=PERIOD_NS):
    """Run through the self-test and return the timing of the column conversions that follow it.

    The column is taken from the conversion after ready rises, which for a die that reads 32 at once is
    two conversions before the staircase's schedule starts. The start-up is 0.8 us of the converter, and
    those two conversions would cost as much as a walked transition."""
    conversion_ns = CLOCKS_PER_CONVERSION * period_ns
    for tests in range(2, SELF_TEST_CONVERSIONS + 1):
        first_ns = FIRST_TEST_CLOCKS * period_ns + tests * conversion_ns
        simulator.advance(first_ns + period_ns)
        if high(simulator, "read_ready", "ready", first_ns + period_ns / 2):
            return Timing(first_ns, period_ns)
    raise blocks.BlockRunError(f"ready is still low after {SELF_TEST_CONVERSIONS} self-test conversions")


def read_code(simulator, timing, conversion):
    when = timing.read_ns(conversion)
    # meas names differ from every node, since a vector of a node's name would shadow it in v(...)
    nodes = [(f"read_bit{bit}", f"code{bit}", when) for bit in range(CODE_BITS)]
    nodes += [("read_valid", "valid", when), ("read_supply", "vdda", when)]
    values = simulator.values(nodes)
    half = values["read_supply"] / 2
    if values["read_valid"] < half:
        raise blocks.BlockRunError(f"valid is low after conversion {conversion}")
    return sum(int(values[f"read_bit{bit}"] > half) << bit for bit in range(CODE_BITS))


def most_conversions(count):
    return LANES * (-(-count // LANES)) * (LARGEST_STEP + 1) + 2 * LANES


def run_walks(simulator, timing, walks, read=read_code):
    """Step every walk on the running converter until each is done, and return the number of conversions
    that it took.

    A code comes out one conversion after its input, so LANES walks take turns. Once the queue is empty, a
    lane whose walk is done takes the next step of a walk still going, ahead of that walk's pending read:
    the walk moves one way until its code flips, so such a step is wasted only on the flip."""
    queue = list(walks)
    most = most_conversions(len(walks))
    lanes = [None] * LANES
    inputs = {}

    # the first input is the deck's own DC level
    lanes[0] = queue.pop(0)
    inputs[0] = (lanes[0], lanes[0].step())
    for conversion in range(1, most):
        simulator.advance(timing.input_ns(conversion))
        if conversion >= LANES:
            walker, offset = inputs[conversion - LANES]
            if walker is not None:
                walker.record(offset, read(simulator, timing, conversion - LANES), conversion - LANES)
        if not queue and all(item.done for item in walks):
            return conversion

        lane = conversion % LANES
        if lanes[lane] is None or not lanes[lane].can_step:
            if queue:
                lanes[lane] = queue.pop(0)
            else:
                lanes[lane] = next((item for item in lanes if item is not None and item.can_step), None)
        walker = lanes[lane]
        if walker is not None:
            offset = walker.step()
            simulator.command(f"alter Vcolumn dc = {walker.level_v(offset):.7f}")
            inputs[conversion] = (walker, offset)
        else:
            inputs[conversion] = (None, None)
    raise blocks.BlockRunError(f"the walks did not end within {most} conversions")


def walk_transitions(space, predictions):
    """The walks, the conversions that they took, and the CPU seconds of the start-up and of the walk."""
    walks = [Walk(item.transition, item.model_v) for item in predictions]
    schedule = Schedule(PERIOD_NS, tuple(range(most_conversions(len(walks)))))
    path = space.deck("agreement", interactive_deck(schedule, walks[0].level_v(0.0)))
    simulator = PipeSimulator(path, space.directory / "agreement.log")
    try:
        timing = start_column(simulator)
        start_up_s = simulator.cpu_s()
        conversions = run_walks(simulator, timing, walks)
        walk_s = simulator.cpu_s() - start_up_s
    finally:
        simulator.close()
    return walks, conversions, start_up_s, walk_s


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistors on the transition levels.")
    parser.parse_args(argv)
    try:
        check_validation()
        check_decks()
        space = blocks.Workspace()
        parameters, _ = blocks.nominal(space, with_tracking=False)
        blocks_s = children_cpu_s()

        # frozen before the converter runs
        blocks.write(parameters, space.directory / PARAMETERS)
        write_predictions(predict(parameters), space.corner, space.directory / PREDICTIONS)
        predictions = read_predictions(space.directory / PREDICTIONS)

        for name, current in space.currents_ma.items():
            print(f"block current, {name}: {current:.4f} mA at {space.corner}")
        for item in predictions:
            print(f"T{item.transition} predicted at {1e3 * item.model_v:.3f} mV, {item.half}, decided by {item.decided_by}")
        for half, fine, reason in missing_positions(predictions):
            print(f"fine {fine} is not reached {half}: {reason}")

        walks, conversions, start_up_s, walk_s = walk_transitions(space, predictions)
    except (blocks.BlockRunError, ParameterError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    print(f"CPU time: block runs {blocks_s:.0f} s, start-up {start_up_s:.0f} s, walk {walk_s:.0f} s over "
          f"{conversions} conversions ({walk_s / conversions:.1f} s each)")
    for item in walks:
        steps = ", ".join(f"{offset:+.2f} LSB {'above' if above else 'below'}" for offset, above in zip(item.offsets, item.above))
        print(f"T{item.transition} from the model's {1e3 * item.predicted_v:.3f} mV: {steps}")
    unresolved = [item.transition for item in walks if not item.resolved]
    if unresolved:
        print(f"model_agreement: transitions {', '.join(f'T{n}' for n in unresolved)} lie more than "
              f"{LARGEST_STEP * STEP_LSB:.2f} LSB from the model", file=sys.stderr)
        return 1

    for item, result in zip(predictions, walks):
        error_mv = transition_error_mv(item.transition, item.model_v, result.error_lsb)
        print(f"transition T{item.transition}, {item.decided_by}, {item.half}: transistors {result.error_lsb:+.3f} LSB "
              f"from the model, {error_mv:+.3f} mV from the ideal {1e3 * item.ideal_v:.3f} mV")

    transition, error_mv = worst_against_ideal(walks)
    print(f"worst transition against the ideal quantiser: T{transition}")
    print(f"transistors {'above' if error_mv > 0 else 'below'} the ideal level by {abs(error_mv):.3f} mV")
    print(f"transition_error_mv = {abs(error_mv):.4f}")
    index, error = worst([item.error_lsb for item in walks])
    print(f"worst transition: T{walks[index].transition}")
    print(f"error_lsb = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
