"""Command line of the model: python3 -m adc_model RUN PARAMS.json."""

import argparse
import sys

import numpy as np

from .dies import nominal_dies
from .parameters import ParameterError, load_parameters
from .runs import sndr_run, stuck_outputs, worst, yield_run
from .transfer import transitions


def _noise_note(parameters):
    if parameters.noise_is_estimate:
        print(f"note: comparator noise of {parameters.noise_v_rms * 1e3:.3g} mV rms is an estimate from .noise")


def run_yield(parameters, arguments):
    run = yield_run(parameters, arguments.dies, arguments.seed)
    print(f"model yield: {arguments.dies} dies, seed {arguments.seed}, corner {parameters.corner}")
    _noise_note(parameters)
    print(f"dies with a missing code: {int(run.missing.any(axis=1).sum())}")
    print(f"dies that fault at self-test: {int(run.self_test.fault.sum())}")
    print(f"no_missing_code_pct = {run.no_missing_code_pct:.2f}")
    print(f"fault_pct = {run.fault_pct:.2f}")


def run_sndr(parameters, arguments):
    run = sndr_run(parameters, arguments.dies, arguments.seed)
    print(f"model SNDR: {arguments.dies} dies, seed {arguments.seed}, corner {parameters.corner}")
    _noise_note(parameters)
    for die in range(arguments.dies):
        verdict = "fault" if run.self_test.fault[die] else "pass"
        print(
            f"die {die}: sndr {run.die_sndr_db[die]:.2f} dB, offset rms {run.offset_rms_v[die] * 1e3:.3f} mV, "
            f"self-test {verdict}"
        )
    print(f"lowest: die {run.lowest_die}")
    print(f"sndr_db = {run.sndr_db:.3f}")


def run_stuck(parameters, arguments):
    print(f"Stuck comparator outputs, nominal die, corner {parameters.corner}")
    print()
    print("| Comparator | Stuck at | Self-test | Missing codes |")
    print("|---|---|---|---|")
    for case in stuck_outputs(parameters, arguments.seed):
        verdict = "fault" if case.fault else "passes"
        print(f"| {case.comparator} | {case.stuck_at} | {verdict} | {case.missing_codes} |")


def run_transitions(parameters, arguments):
    levels_v = transitions(parameters, nominal_dies(parameters))[0]
    errors_lsb = (levels_v - parameters.ideal_transition_v(np.arange(1, 64))) / parameters.lsb_v
    print(f"Transitions of the nominal die, corner {parameters.corner}")
    for n, (level_v, error_lsb) in enumerate(zip(levels_v, errors_lsb), start=1):
        print(f"T{n}: {level_v * 1e3:.4f} mV, {error_lsb:+.4f} LSB from ideal")
    index, error = worst(errors_lsb)
    print(f"worst: T{index + 1}")
    print(f"worst_transition_error_lsb = {error:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adc_model", description="Behavioural model of the column ADC.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, dies, seed in (("yield", 1000, 1), ("sndr", 100, 2)):
        command = commands.add_parser(name)
        command.add_argument("parameters")
        command.add_argument("--dies", type=int, default=dies)
        command.add_argument("--seed", type=int, default=seed)
    command = commands.add_parser("stuck")
    command.add_argument("parameters")
    command.add_argument("--seed", type=int, default=3)
    command = commands.add_parser("transitions")
    command.add_argument("parameters")
    arguments = parser.parse_args(argv)

    if getattr(arguments, "dies", 1) < 1:
        parser.error("--dies must be at least 1")
    try:
        parameters = load_parameters(arguments.parameters)
    except ParameterError as error:
        print(f"adc_model: {error}", file=sys.stderr)
        return 2

    runs = {"yield": run_yield, "sndr": run_sndr, "stuck": run_stuck, "transitions": run_transitions}
    runs[arguments.command](parameters, arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
