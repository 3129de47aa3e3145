
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst input-referred error against the law | at most 2 | 1.25 | dB | slow_cold | 0.3 | 1.25 | met |
| as conformance, from -15 to +5 dBm | at most 1 | 1.25 | dB | slow_cold | 0.3 | 1.25 | missed (stretch) |
| worst S11 at the pad, 72 to 82 GHz | at most -8 | -9.5424 | dB | slow_cold | -20.828 | -9.5424 | met |
| zero-RF output offset referred to the emitters | at least -4, at most 4 | 2.7 | mV | typical, 3sigma of 30 samples | -2.5 | 2.7 | met |
| input-referred difference between the model and the transistors at -10 dBm, 77 GHz | at most 1 | 0.7 | dB | slow_cold | 0.4 | 0.7 | met |
| supply and reference current times 1.2 V | at most 240 | 200.03 | uW | typical | 200.03 | 200.03 | met |
| envelope lag that the model bench fits | at most 50 | 25.9 | ns | fast_hot | 20.2 | 25.9 | met |
