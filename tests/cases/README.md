# Test cases

The files in the table below are written by a generator. To change one, change its generator and run it again.

| Files | Generator | Made from |
|---|---|---|
| probe_*.spice | `python3 tools/gen_probe_cases.py` | the schematic of sabrit_core |
| startup_*.dat | `python3 tools/gen_startup_cases.py` | the start-up runs named in the generator |

The files under logic/ and flow/ are written by hand. They copy the form of the logic testbench's
and reset test's output and of the flow's corner slack report, metrics and final constraints, with
values chosen so that each test has a known answer.
