"""Figures of the ALC DAC benches"""

import os

from sabrit_measure import MeasureError, dac_figures, read_wrdata, run_post

CODES = 256


def report(path, reference_ua, name):
    """Print the DAC's figures from a sweep of every code; the reference is supply that is not the DAC's."""
    record = read_wrdata(path, ["v-sweep", "sink", "source", "supply"])
    codes = record["v-sweep"]
    if len(codes) != CODES:
        raise MeasureError(f"{len(codes)} codes swept, not {CODES}")
    print(f"{name}: reading {CODES} codes")
    for figure, value in dac_figures(codes, record["sink"], record["source"]).items():
        print(f"{figure} = {value:.6g}")
    print(f"idd_code0_ua = {record['supply'][0] * 1e6 - reference_ua:.4f}")

