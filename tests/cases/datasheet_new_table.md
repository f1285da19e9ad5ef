| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint INL, worst sample | at most 1 | 0.3 | LSB | tt sample 1 | 0.1 | 0.3 | met on the schematic |
| half-scale step to 0.5 LSB | at most 1.5 | 1.4 | us | slow_cold | 0.9 | 1.4 | met on the schematic |
| supply power at typical | at most 2.6 | 2.04 | mW | tt | 2.04 | 2.04 | met on the schematic |
| SFDR on the model | at least 60 | 75.2 | dB | tt sample 2 | 75.2 | 77 | met on the schematic |
| stretch: SFDR on the model | at least 66 | 75.2 | dB | tt sample 2 | 75.2 | 77 | met (stretch) |
| SFDR of the logic's own codes, worst word | at least 78 | 78.9 | dB | tt | 78.9 | 78.9 | met |
| slew violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| capacitance violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| SFDR of the model, worst sample | at least 72 | 75.2 | dB | tt sample 2 | 75.2 | 77 | met on the schematic |
| SFDR of the model, nominal at every corner | at least 72 | 74.8 | dB | fast_hot | 74.8 | 77.2 | met on the schematic |
| model against transistors, line-referred, worst sample | at most 0.05 | 0.031 | LSB | tt sample 2 | 0.012 | 0.031 | met on the schematic |
| SFDR of the period-averaged error, printed | printed | 61.2 | dB | tt | 61.2 | 61.2 | printed (stretch) |
| rms of the period-averaged error | at most 0.2 | 0.9 | LSB | fast_hot | 0.41 | 0.9 | fail on the schematic |
