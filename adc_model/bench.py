"""The model bench: block runs at signoff's corner with their own mismatch samples, then 1,000 dies and the SNDR of 100."""

import argparse
import sys

from adc_measure import rawfile

from . import blocks
from .parameters import ParameterError, parameters_from_dict
from .runs import sndr_run, yield_run

# fixed seeds: mismatch samples of the block runs, dies of the yield run and of the SNDR run
MISMATCH_SAMPLES = 30
FIRST_MISMATCH_SEED = 1001
YIELD_DIES = 1000
YIELD_SEED = 1
SNDR_DIES = 100
SNDR_SEED = 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    arguments = parser.parse_args(argv)
    try:
        space = blocks.Workspace()
        parameters, notes = blocks.nominal(space)
        parameters, samples = blocks.with_mismatch(space, parameters, arguments.samples, FIRST_MISMATCH_SEED)
        blocks.write(parameters, space.directory / "parameters.json")
        model = parameters_from_dict(parameters)
    except (blocks.BlockRunError, rawfile.RawFileError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    comparator = parameters["comparator"]
    print(f"parameters at {space.corner}, sigmas of {arguments.samples} samples: fine comparator offset "
          f"{comparator['offset_mean_mv']:.3f} mV mean, {comparator['offset_sigma_mv']:.3f} mV sigma; coarse comparator "
          f"{comparator['coarse_offset_mean_mv']:.3f} mV mean, {comparator['coarse_offset_sigma_mv']:.3f} mV sigma; held error "
          f"sigma {parameters['hold_sigma_mv']:.3f} mV; ladder unit sigma {100 * parameters['ladder_unit_sigma']:.3f}%")
    print(f"noise (estimates from .noise): comparator {parameters['noise_mv_rms']:.3f} mV rms, hold amplifier "
          f"{parameters['hold_noise_mv_rms']:.3f} mV rms at held")
    kick = parameters["fine_kick"]
    for direction in ("pushed_up", "pulled_down"):
        table = ", ".join(f"{100 * share:.2f}% at {level:.4f} V"
                          for level, share in zip(kick[f"{direction}_level_v"], kick[f"{direction}_share"]))
        print(f"fine kick, held {direction.replace('_', ' ')}: {table}")
    for name, value in notes.items():
        print(f"block run {name}: {value:.4g}")

    dies = yield_run(model, YIELD_DIES, YIELD_SEED)
    print(f"yield: {YIELD_DIES} dies, {dies.fault_pct:.1f}% fault at self-test, {dies.missing_code_pct:.1f}% with a missing code")
    print(f"no_missing_code_pct = {dies.no_missing_code_pct:.2f}")
    print(f"fault_pct = {dies.fault_pct:.2f}")

    sine = sndr_run(model, SNDR_DIES, SNDR_SEED)
    for index, (sndr, offset_rms, ready) in enumerate(zip(sine.die_sndr_db, sine.offset_rms_v, sine.self_test.ready)):
        print(f"die {index}: sndr {sndr:.2f} dB, offset rms {1e3 * offset_rms:.3f} mV, self-test {'pass' if ready else 'fault'}")
    print(f"lowest die: {sine.lowest_die}")
    print(f"sndr_db = {sine.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
