"""SABRIT search logic bench"""

import os

from sabrit_icarus import logic_sources, report, run_icarus, tally
from sabrit_measure import MeasureError, run_post


def logic_figures(text):
    """Checks and failures of the testbench, with the names of the failed checks."""
    return tally(text, "failures", "checks", "FAIL")


def main(folder):
    rtl, model = logic_sources()
    if not os.path.isfile(model):
        raise MeasureError(f"the model {model} does not exist")
    summary, failed = logic_figures(run_icarus(folder, "logic_tb", rtl + [model], "logic"))
    report("logic", summary, failed, "failed")
    return 0


if __name__ == "__main__":
    run_post(main, "logic")
