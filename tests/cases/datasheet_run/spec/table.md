| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-frequency differential gain, at 10 MHz | at least 12.5, at most 15.5 | 15.2 | dB | ff_cold | 13 | 15.2 | met on the schematic |
| -3 dB bandwidth, against the 10 MHz gain | at least 1.2 | 1.5 | GHz | ss_cold | 1.5 | 3 | met on the schematic |
| Group-delay variation from 100 MHz to 1 GHz | at most 10 | 7 | % | ff_cold | 1 | 7 | met on the schematic |
| Differential output offset, mean +/- 3 sigma of 30 mismatch samples | at least -20, at most 20 | -6 | mV | tt, 3sigma of 30 samples | -6 | 4 | met on the schematic |
| Bias current after a supply ramp from 0 V | at least 1 | 18 | uA | ss_cold tramp=1e-06 | 18 | 27.1 | met on the schematic |
| -3 dB bandwidth of the model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Input-referred noise, 1 MHz to 1.2 GHz | at most 300 | 150 | uVrms | tt | 125 | 150 | met on the schematic (stretch) |
| Stage-1 tail Vds over its Vdsat | at least 0.05 | 0.2 | V | ff_cold | 0.2 | 0.3 | met on the schematic |
| Current in power-down | at most 5 | 0.07 | uA | ss_cold pd=1.0 | 0.01 | 0.07 | met on the schematic |
