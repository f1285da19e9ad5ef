| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint INL, worst sample | at most 1 | 0.3 | LSB | tt sample 1 | 0.1 | 0.3 | met on the schematic |
| half-scale step to 0.5 LSB | at most 1.5 | 1.4 | us | slow_cold | 0.9 | 1.4 | met on the schematic |
| supply power at typical | at most 2.6 | 2.04 | mW | tt | 2.04 | 2.04 | met on the schematic |
| SFDR on the model | at least 60 |  | dB |  |  |  | not measured |
| stretch: SFDR on the model | at least 66 |  | dB |  |  |  | not measured (stretch) |
| vgp - vgn after power-up | at least -200, at most 200 | -26 | uV | fast_hot | -26 | 8 | met on the schematic |
