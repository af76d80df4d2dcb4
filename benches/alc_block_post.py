"""Figures of the ALC DAC bench alone"""

import os

from alc_post import report
from sabrit_measure import run_post

# The bench's reference diode draws 10 uA of the supply, which is not the DAC's.
REFERENCE_UA = 10.0


def main(folder):
    report(os.path.join(folder, "alc_block.dat"), REFERENCE_UA, "alc_block_post")
    return 0


if __name__ == "__main__":
    run_post(main, "alc_block_post")
