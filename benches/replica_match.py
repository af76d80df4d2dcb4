"""SABRIT replica against filter time constants"""

import math
import os
import sys

from model import CODES, deck_values, fit_blocks
from sabrit_measure import MeasureError

PHOTODIODE_F = 5e-12
NOMINAL_TAP_UNITS = 10


def filter_tau_s(parameters, code):
    """sqrt(2 C1 C2 R2 R3) of the filter at a code and gain code 4, from the fitted elements."""
    c_unit = parameters["c_unit_f"]
    c1_units = parameters["c1_fixed_units"] + sum(parameters[f"c1_segment_units[{bit}]"] for bit in range(code))
    c2_units = parameters["c2_fixed_units"] + sum(parameters[f"c2_segment_units[{bit}]"] for bit in range(code))
    c1 = c1_units * c_unit + PHOTODIODE_F
    c2 = c2_units * c_unit
    r2 = parameters["r_unit_ohm"]
    r3 = NOMINAL_TAP_UNITS * parameters["r_unit_ohm"] * (1 + parameters["r3_switch_fraction"])
    return math.sqrt(2 * c1 * c2 * r2 * r3)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    parameters = fit_blocks(folder, deck_values(), "replica_match")
    for code in CODES:
        print(f"replica_tau_code{code}_us = {parameters[f'replica_fitted_tau_s[{code}]'] * 1e6:.6f}")
        print(f"filter_tau_code{code}_us = {filter_tau_s(parameters, code) * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"replica_match: {error}", file=sys.stderr)
        sys.exit(1)
