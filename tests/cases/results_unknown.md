| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output noise, 10 kHz to 1 MHz | at most 400 | 360 | uVrms | tt | 360 | 360 | met on the schematic |
| the V_C for 1 MHz | at least 0.5, at most 1.3 | 0.61 | V | ff_cold | 0.61 | 1.2 | met on the schematic |
| bandpass swing \| at which THD is taken | at least 300 | 304 | mVpp | ff_cold | 304 | 310 | met on the schematic |
| untrimmed offset, every mismatch sample | at most 25 | 23 | mV | ss_cold sample 11 | 2.1 | 23 | met on the schematic |
| third-order intermodulation of two tones | at most -40 | -30 | dBc | ss_cold | -38 | -30 | missed on the schematic |
| dynamic range at 1% THD, on the model | at least 60 |  | dB |  |  |  | not measured (stretch) |
