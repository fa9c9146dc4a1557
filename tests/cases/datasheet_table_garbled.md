| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-frequency differential gain, at 10 MHz | at least 12.5, at most 15.5 | 15.2 | dB | ff_cold | 13 | 15.2
