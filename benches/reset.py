"""SABRIT reset test"""

from sabrit_icarus import logic_sources, report, run_icarus, tally
from sabrit_measure import run_post


def reset_figures(text):
    """Samples and unknown outputs of the reset test, with the names of the unknown outputs."""
    return tally(text, "unknown_outputs", "samples", "UNKNOWN")


def main(folder):
    rtl, _ = logic_sources()
    summary, unknown = reset_figures(run_icarus(folder, "reset_tb", rtl, "reset"))
    report("reset", summary, unknown, "unknown")
    return 0


if __name__ == "__main__":
    run_post(main, "reset")
