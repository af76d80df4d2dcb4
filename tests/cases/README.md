# Test cases

The files below are written by a generator. To change one, change its generator and run it again.

| Files | Generator | Made from |
|---|---|---|
| probe_*.spice | `python3 tools/gen_probe_cases.py` | the schematic of sabrit_core |
| startup_*.dat | `python3 tools/gen_startup_cases.py` | the start-up runs named in the generator |
