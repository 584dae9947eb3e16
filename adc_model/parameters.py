"""Model parameters of one corner, read from the JSON file that the block runs write."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TAP_COUNT = 65
MV = 1e-3

# key: nested keys, or None for a value
LAYOUT = {
    "corner": None,
    "temperature_c": None,
    "vrefl": None,
    "lsb_v": None,
    "taps_v": None,
    "c32_v": None,
    "hold_capacitance_f": None,
    "hold_error": ("input_v", "error_mv"),
    "test_path_error_mv": None,
    "hold_sigma_mv": None,
    "tracking": ("previous", "slope_mv_per_v_per_ns", "value_slope_mv_per_v2_per_ns"),
    "coarse_settling": None,
    "coarse_lag_mv": None,
    "ladder_unit_sigma": None,
    "comparator": ("offset_mean_mv", "coarse_offset_mean_mv", "offset_sigma_mv", "coarse_offset_sigma_mv", "fine_position_mv"),
    "fine_residue": ("constant_mv", "self", "common"),
    "fine_kick": ("pushed_up_level_v", "pushed_up_share", "pulled_down_level_v", "pulled_down_share"),
    "noise_mv_rms": None,
    "hold_noise_mv_rms": None,
    "noise_is_estimate": None,
}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Every value in volts, farads and plain ratios."""

    corner: str
    temperature_c: float
    vrefl_v: float
    lsb_v: float
    taps_v: np.ndarray
    c32_v: float
    # relative sigma of one ladder unit (two resistors in parallel)
    ladder_unit_sigma: float
    hold_capacitance_f: float
    hold_error_input_v: np.ndarray
    hold_error_v: np.ndarray
    test_path_error_v: float
    hold_sigma_v: float
    tracking_previous: float
    # held error in V for an input slope in V/ns, so in ns
    tracking_slope_ns: float
    # and in ns/V for the slope times the input's distance from mid-range (an input-dependent sampling instant)
    tracking_value_slope_ns_per_v: float
    coarse_settling: float
    coarse_lag_v: float
    offset_mean_v: float
    # the coarse comparators decide 4.7 ns after their capacitors reach held, so their preamplifiers
    # have not settled and their own mean is measured with the coarse phases
    coarse_offset_mean_v: float
    offset_sigma_v: float
    coarse_offset_sigma_v: float
    # fine j's mean in its bank, less offset_mean_v: with held on its own tap the other eight plates
    # land from taps up to four LSB away, and the decision moves with j
    fine_position_v: np.ndarray
    residue_constant_v: float
    residue_self: float
    residue_common: float
    # Held is kicked by the nine fine capacitors landing on it 4.7 ns before the fine strobe: the
    # comparators see held + share (mean of their taps - held). The hold amplifier sinks current
    # through its NMOS output device and sources it only through its class-A load, so the share
    # has a table for each direction, interpolated at the mean tap.
    kick_up_level_v: np.ndarray
    kick_up_share: np.ndarray
    kick_down_level_v: np.ndarray
    kick_down_share: np.ndarray
    noise_v_rms: float
    hold_noise_v_rms: float
    noise_is_estimate: bool

    def ideal_transition_v(self, code):
        return self.vrefl_v + np.asarray(code) * self.lsb_v

    @property
    def middle_v(self):
        return self.vrefl_v + 32 * self.lsb_v

    def code_centre_v(self, code):
        return self.vrefl_v + (np.asarray(code) + 0.5) * self.lsb_v


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is {value}, not a finite number")
    return float(value)


def _numbers(value, name, length=None):
    if not isinstance(value, list):
        raise ParameterError(f"{name} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name} has {len(value)} values, {length} expected")
    return np.array([_number(item, f"{name}[{index}]") for index, item in enumerate(value)])


def _check_keys(data, expected, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} must be a JSON object")
    missing = [key for key in expected if key not in data]
    if missing:
        raise ParameterError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(data) - set(expected))
    if unknown:
        raise ParameterError(f"{where} has unknown keys {', '.join(unknown)}")


def parameters_from_dict(data, source="parameters"):
    _check_keys(data, LAYOUT, source)
    for key, inner in LAYOUT.items():
        if inner is not None:
            _check_keys(data[key], inner, f"{source}: {key}")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{source}: corner must be a name")
    if not isinstance(data["noise_is_estimate"], bool):
        raise ParameterError(f"{source}: noise_is_estimate must be true or false")

    taps = _numbers(data["taps_v"], "taps_v", TAP_COUNT)
    hold_input = _numbers(data["hold_error"]["input_v"], "hold_error.input_v")
    hold_error = _numbers(data["hold_error"]["error_mv"], "hold_error.error_mv", len(hold_input))
    if len(hold_input) < 2 or np.any(np.diff(hold_input) <= 0):
        raise ParameterError("hold_error.input_v must hold at least two rising input levels")
    kick = {}
    for direction in ("pushed_up", "pulled_down"):
        levels = _numbers(data["fine_kick"][f"{direction}_level_v"], f"fine_kick.{direction}_level_v")
        if len(levels) < 1 or np.any(np.diff(levels) <= 0):
            raise ParameterError(f"fine_kick.{direction}_level_v must hold rising levels")
        kick[direction] = levels, _numbers(data["fine_kick"][f"{direction}_share"], f"fine_kick.{direction}_share", len(levels))

    parameters = Parameters(
        corner=corner,
        temperature_c=_number(data["temperature_c"], "temperature_c"),
        vrefl_v=_number(data["vrefl"], "vrefl"),
        lsb_v=_number(data["lsb_v"], "lsb_v"),
        taps_v=taps,
        c32_v=_number(data["c32_v"], "c32_v"),
        ladder_unit_sigma=_number(data["ladder_unit_sigma"], "ladder_unit_sigma"),
        hold_capacitance_f=_number(data["hold_capacitance_f"], "hold_capacitance_f"),
        hold_error_input_v=hold_input,
        hold_error_v=hold_error * MV,
        test_path_error_v=_number(data["test_path_error_mv"], "test_path_error_mv") * MV,
        hold_sigma_v=_number(data["hold_sigma_mv"], "hold_sigma_mv") * MV,
        tracking_previous=_number(data["tracking"]["previous"], "tracking.previous"),
        tracking_slope_ns=_number(data["tracking"]["slope_mv_per_v_per_ns"], "tracking.slope_mv_per_v_per_ns") * MV,
        tracking_value_slope_ns_per_v=_number(data["tracking"]["value_slope_mv_per_v2_per_ns"],
                                              "tracking.value_slope_mv_per_v2_per_ns") * MV,
        coarse_settling=_number(data["coarse_settling"], "coarse_settling"),
        coarse_lag_v=_number(data["coarse_lag_mv"], "coarse_lag_mv") * MV,
        offset_mean_v=_number(data["comparator"]["offset_mean_mv"], "comparator.offset_mean_mv") * MV,
        coarse_offset_mean_v=_number(data["comparator"]["coarse_offset_mean_mv"], "comparator.coarse_offset_mean_mv") * MV,
        offset_sigma_v=_number(data["comparator"]["offset_sigma_mv"], "comparator.offset_sigma_mv") * MV,
        coarse_offset_sigma_v=_number(data["comparator"]["coarse_offset_sigma_mv"], "comparator.coarse_offset_sigma_mv") * MV,
        fine_position_v=_numbers(data["comparator"]["fine_position_mv"], "comparator.fine_position_mv", 9) * MV,
        residue_constant_v=_number(data["fine_residue"]["constant_mv"], "fine_residue.constant_mv") * MV,
        residue_self=_number(data["fine_residue"]["self"], "fine_residue.self"),
        residue_common=_number(data["fine_residue"]["common"], "fine_residue.common"),
        kick_up_level_v=kick["pushed_up"][0],
        kick_up_share=kick["pushed_up"][1],
        kick_down_level_v=kick["pulled_down"][0],
        kick_down_share=kick["pulled_down"][1],
        noise_v_rms=_number(data["noise_mv_rms"], "noise_mv_rms") * MV,
        hold_noise_v_rms=_number(data["hold_noise_mv_rms"], "hold_noise_mv_rms") * MV,
        noise_is_estimate=data["noise_is_estimate"],
    )

    # ranges
    if parameters.lsb_v <= 0:
        raise ParameterError("lsb_v must be positive")
    if parameters.hold_capacitance_f <= 0:
        raise ParameterError("hold_capacitance_f must be positive")
    if parameters.temperature_c <= -273.15:
        raise ParameterError("temperature_c is below absolute zero")
    for name in ("hold_sigma_v", "offset_sigma_v", "coarse_offset_sigma_v", "noise_v_rms", "hold_noise_v_rms"):
        if getattr(parameters, name) < 0:
            raise ParameterError(f"{name.replace('_v', '_mv')} must not be negative")
    if not 0 <= parameters.ladder_unit_sigma < 0.1:
        raise ParameterError("ladder_unit_sigma must be a ratio from 0 to 0.1")
    # A residue gain of one or more would turn the fine comparators round.
    largest_share = max(0.0, parameters.kick_up_share.max(), parameters.kick_down_share.max())
    if parameters.residue_self + parameters.residue_common + largest_share >= 1:
        raise ParameterError("fine_residue.self + fine_residue.common + fine_kick's shares must stay below 1")
    return parameters


def _refuse_constant(name):
    raise ParameterError(f"{name} is not a number")


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from error
    try:
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error
    return parameters_from_dict(data, str(path))
