| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop and the output common-mode loop, every gain code | at least 50 | 72.9 | deg | cross_a cap_code=7.0 gain_code=7.0 | 72.9 | 72.9 | met on the schematic |
