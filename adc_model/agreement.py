"""Model against transistors: the model's transition levels, bracketed on the whole converter in one run.

ngspice runs the converter from enable in pipe mode and stops in the hold phase of every conversion, so
that the next input can follow the codes already read. Each transition is walked from the model's level in
0.05 LSB steps until its code flips, and two transitions take turns, since a code is read one conversion
after its own."""

import argparse
import re
import subprocess
import sys

from adc_measure.converter_deck import deck
from adc_measure.staircase import CODE_BITS, LSB, Schedule

from . import blocks
from .dies import nominal_dies
from .parameters import ParameterError, parameters_from_dict
from .runs import worst
from .transfer import transitions

# segment edges, where the fine auto-zero residue and the coarse overlap shift a transition most, and both ends
TRANSITIONS = (1, 8, 16, 24, 32, 40, 48, 56, 63)
STEP_LSB = 0.05
# a transition further than this from the model is left unresolved, which fails the bench
LARGEST_STEP = 5
LANES = 2
# the column takes the next input in the hold phase, after the hold edge at 15 ns
INPUT_AT_NS = 20.0


def predicted_levels(parameters):
    """The nominal die's transition levels in volts, by code."""
    model = parameters_from_dict(parameters)
    levels = transitions(model, nominal_dies(model))[0]
    return {n: float(levels[n - 1]) for n in range(1, 64)}


class Walk:
    """Inputs from the model's level of one transition, 0.05 LSB a step towards the transistors' level."""

    def __init__(self, transition, predicted_v):
        self.transition = transition
        self.predicted_v = predicted_v
        self.offsets = []
        self.above = []

    def next_offset(self):
        if not self.offsets:
            return 0.0
        return self.offsets[-1] + (-STEP_LSB if self.above[0] else STEP_LSB)

    def level_v(self, offset):
        return self.predicted_v + offset * LSB

    def record(self, offset, code):
        self.offsets.append(offset)
        self.above.append(code >= self.transition)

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


class PipeSimulator:
    """ngspice in pipe mode, one command at a time, its output read up to a marker."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=deck_path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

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

    def advance(self, time_ns, first):
        if not first:
            self.command("delete all")
        self.command(f"stop when time > {time_ns:.4f}n")
        lines = self.command("run" if first else "resume")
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


def read_code(simulator, schedule, conversion):
    when = schedule.first_column_ns + (conversion + 1) * schedule.conversion_ns + schedule.period_ns / 2
    # meas names differ from every node, since a vector of a node's name would shadow it in v(...)
    nodes = [(f"read_bit{bit}", f"code{bit}", when) for bit in range(CODE_BITS)]
    nodes += [("read_valid", "valid", when), ("read_supply", "vdda", when)]
    values = simulator.values(nodes)
    half = values["read_supply"] / 2
    if values["read_valid"] < half:
        raise blocks.BlockRunError(f"valid is low after conversion {conversion}: the self-test took longer than the schedule allows")
    return sum(int(values[f"read_bit{bit}"] > half) << bit for bit in range(CODE_BITS))


def walk_transitions(space, predicted):
    walks = [Walk(n, predicted[n]) for n in TRANSITIONS]
    queue = list(walks)
    most = LANES * (-(-len(walks) // LANES)) * (LARGEST_STEP + 1) + 2 * LANES
    schedule = Schedule(5.0, tuple(range(most)))
    lanes = [None] * LANES
    inputs = {}

    lanes[0] = queue.pop(0)
    inputs[0] = (lanes[0], lanes[0].next_offset())
    path = space.deck("agreement", interactive_deck(schedule, lanes[0].level_v(inputs[0][1])))
    simulator = PipeSimulator(path, space.directory / "agreement.log")
    try:
        for conversion in range(1, most):
            simulator.advance(schedule.first_column_ns + (conversion - 1) * schedule.conversion_ns + INPUT_AT_NS, conversion == 1)
            if conversion >= LANES:
                walk, offset = inputs[conversion - LANES]
                if walk is not None:
                    walk.record(offset, read_code(simulator, schedule, conversion - LANES))
            lane = conversion % LANES
            if lanes[lane] is None or lanes[lane].done:
                lanes[lane] = queue.pop(0) if queue else None
            walk = lanes[lane]
            if walk is not None:
                offset = walk.next_offset()
                simulator.command(f"alter Vcolumn dc = {walk.level_v(offset):.7f}")
                inputs[conversion] = (walk, offset)
            else:
                inputs[conversion] = (None, None)
            if not queue and all(walk.done for walk in walks):
                break
        else:
            raise blocks.BlockRunError(f"the walks did not end within {most} conversions")
    finally:
        simulator.close()
    return walks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistors on the transition levels.")
    parser.parse_args(argv)
    try:
        space = blocks.Workspace()
        parameters, _ = blocks.nominal(space, with_tracking=False)
        blocks.write(parameters, space.directory / "parameters.json")
        predicted = predicted_levels(parameters)
        walks = walk_transitions(space, predicted)
    except (blocks.BlockRunError, ParameterError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    for name, current in space.currents_ma.items():
        print(f"block current, {name}: {current:.4f} mA at {space.corner}")
    for walk in walks:
        steps = ", ".join(f"{offset:+.2f} LSB {'above' if above else 'below'}" for offset, above in zip(walk.offsets, walk.above))
        print(f"T{walk.transition} from the model's {1e3 * walk.predicted_v:.3f} mV: {steps}")
    unresolved = [walk.transition for walk in walks if not walk.resolved]
    if unresolved:
        print(f"model_agreement: transitions {', '.join(f'T{n}' for n in unresolved)} lie more than "
              f"{LARGEST_STEP * STEP_LSB:.2f} LSB from the model", file=sys.stderr)
        return 1
    for walk in walks:
        print(f"transition T{walk.transition}: transistors {walk.error_lsb:+.3f} LSB from the model")
    index, error = worst([walk.error_lsb for walk in walks])
    print(f"worst transition: T{walks[index].transition}")
    print(f"error_lsb = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
