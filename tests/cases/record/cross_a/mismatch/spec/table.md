| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator offset at the replica and the divider, mean and 3 sigma | at least -5, at most 5 | 3.9 | mV | cross_a, 3sigma of 30 samples | -2.3 | 3.9 | met on the schematic |
