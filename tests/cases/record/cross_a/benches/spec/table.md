| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at gain code 4, untrimmed | at least 92, at most 96 | 91.5 | dBohm | cross_a | 91.5 | 91.5 | missed on the schematic |
| Capacitor code after calibration, printed | no limit | 6 | | cross_a | 6 | 6 | measured on the schematic (stretch) |
| Start-up time from the supply ramp to settled outputs | at most 20 | | us | | | | not measured |
