"""Track-and-hold: the held level for a column sample and for the self-test tap."""

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius


def static_error_v(parameters, input_v):
    # held - input on the column path, flat beyond the ends of the table
    return np.interp(input_v, parameters.hold_error_input_v, parameters.hold_error_v)


def tracking_error_v(parameters, input_v, previous_v, slope_v_per_ns):
    return (parameters.tracking_previous * (previous_v - input_v)
            + (parameters.tracking_slope_ns + parameters.tracking_value_slope_ns_per_v * (input_v - parameters.middle_v)) * slope_v_per_ns)


def coarse_settling_v(parameters, input_v, previous_v):
    # In track held rests at the amplifier's reference near mid-range, so each hold phase steps it from
    # there to the sample, and the coarse strobe sees part of that step still to come.
    return parameters.coarse_lag_v + parameters.coarse_settling * (parameters.middle_v - input_v)


def sampling_noise_v_rms(parameters):
    # kT/C of C_H and the hold amplifier's own noise, both frozen once a sample for all sixteen comparators
    return np.sqrt(Boltzmann * (parameters.temperature_c + zero_Celsius) / parameters.hold_capacitance_f
                   + parameters.hold_noise_v_rms**2)


def column_held_v(parameters, dies, input_v, previous_v, slope_v_per_ns=0.0):
    """Held level of each die (rows) for each sample (columns), without noise."""
    input_v = np.asarray(input_v, dtype=float)
    return (
        input_v
        + static_error_v(parameters, input_v)
        + dies.held_offset_v[:, None]
        + tracking_error_v(parameters, input_v, previous_v, slope_v_per_ns)
    )


def test_path_held_v(parameters, dies, conversions):
    level = dies.c32_v + parameters.test_path_error_v + dies.held_offset_v
    return np.broadcast_to(level[:, None], (len(dies), conversions)).copy()
