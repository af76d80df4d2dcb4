# Test cases

These inputs are written by the project's own tools. Do not edit them by hand.
Run the generator again instead.

| Files | Generator | Source |
|---|---|---|
| probe_*.spice | `python3 tools/gen_probe_cases.py` | the schematic of sabrit_core |
| startup_*.dat | `python3 tools/gen_startup_cases.py` | start-up runs named in the generator |
| empty.dat, garbled_value.dat, missing_column.dat, short_row.dat, time_backwards.dat | written by hand | |
