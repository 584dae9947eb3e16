"""Behavioural model of the column ADC.

Each die draws its comparators' offsets, its held error and its ladder's units from sigmas that the
block runs take from the kit's mismatch models, res_high_po's included."""

from .converter import convert, quantise
from .dies import COMPARATOR_NAMES, Dies, draw_dies, nominal_dies
from .parameters import ParameterError, Parameters, load_parameters, parameters_from_dict
from .runs import lowest, sndr_run, stuck_outputs, worst, yield_run
from .self_test import self_test, sequencer_outcome
from .spectrum import sine_input, sndr_db
from .transfer import missing_codes, static_transfer, transitions
