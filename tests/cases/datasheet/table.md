| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-range power | at most 150 | 24.784 | uW | tt | 24.784 | 24.784 | met on the schematic |
| Model SNDR | at least 57 | 59.49 | dB | ff_hot | 59.49 | 60.35 | met on the schematic |
| Model \|DNL\| with mismatch | at most 0.8 | 0.3 | LSB | tt sample 2 | 0.1 | 0.3 | met on the schematic |
