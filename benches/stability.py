"""SABRIT loop stability bench"""

import os
import sys

import stability_post
from sabrit_bench import SCHEMATIC, balance_lines, fill, parameter, simulate
from sabrit_measure import MeasureError
from sabrit_probe import ProbeError, write_probed


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # Break the inner loops in the core
    print("stability: placing probes", file=sys.stderr, flush=True)
    netlist = os.path.join(folder, "probed.spice")
    report = write_probed(os.environ["SIGNOFF_NETLIST"], SCHEMATIC, ["stage1", "sense"],
                          "sabrit_core_probed", netlist)
    for line in report:
        print(f"stability: {line}", file=sys.stderr)

    # Run all six injections in one ngspice run
    alc_code = parameter("alc_code") if "SIGNOFF_ALC_CODE" in os.environ else 0
    values = {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": netlist,
        "GAIN": str(parameter("gain_code")),
        "CAP": str(parameter("cap_code")),
        "ALC": str(alc_code),
        "BALANCE": balance_lines(alc_code, parameter("gain_code")),
    }
    simulate(folder, "stability", fill("stability.sp", values), "stability")
    return stability_post.main(folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ProbeError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
