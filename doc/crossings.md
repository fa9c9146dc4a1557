# Crossings and off-typical mismatch

The crossings are the combinations that the specification's ranges allow but the locked
corners leave out. ss at 100 C and 1.62 V with low R was the first one to break the first cut,
so it is now the locked corner ss_hot_lowr. Two remain, and they run outside CI from
`crossings/crossings.toml` with `make crossings`:

- ff_cold_highr: ff, -40 C, 1.98 V, high R and C. Smallest V_R and highest gain in the first
  cut.
- ff_hot_lowv: ff, 100 C, 1.62 V, typical R and C.

## Crossings

The figures below come from `make crossings` (benches ac, thd, pam4, startup and loop) on this
tree, with both gain stages extracted from their layout and the other cells from their
schematics. The first-cut column is the earlier run on the first-cut schematic, kept for
comparison.

| figure | ff_cold_highr | ff_hot_lowv | limit or rule | first cut, ff_cold_highr / ff_hot_lowv |
|---|---|---|---|---|
| gain, dB | 14.78 | 14.39 | 12.5 to 15.5 | 16.88 / 13.07 |
| bandwidth, GHz | 2.11 | 2.22 | at least 1.2 | 2.47 / 2.44 |
| group-delay variation, % | 1.28 | 1.81 | at most 10 | 0.54 / 0.58 |
| THD at 400 mVppd, dBc | -47.6 | -52.4 | at most -40 | -42.4 / -39.5 |
| PAM4 RLM | 0.988 | 0.989 | at least 0.92 | not run |
| PAM4 outer-level spread, mV | 399.9 | 400.0 | 392 to 408 | not run |
| stage-1 tail margin, V | 0.313 | 0.248 | at least 0.05 | 0.190 / 0.030 |
| stage-2 tail margin, V | 0.736 | 0.222 | at least 0.05 | 0.608 / -0.020 |
| follower Vgs, V | 0.694 | 0.694 | | not printed |
| buffer output common mode, V | 1.000 | 0.513 | | 0.82 / 0.28 |
| buffer sink margin, V | 0.937 | 0.395 | at least 0.2 | 0.743 / 0.124 |
| OTA ceiling margin, V | 0.184 | 0.484 | at least 0.05 | 0.077 / 0.215 |
| bias core margin, V | 0.112 | 0.135 | at least 0.1 | not printed |
| bias current, uA | 18.1 | 30.4 | at least 1 | 14.7 / 29.7 |
| start-up leg, % | 0.00005 | 0.0001 | at most 1 | 0.0002 / 0.0001 |
| loop DC gain, dB | 45.0 | 42.5 | | not printed |
| loop crossover, kHz | 33.0 | 37.0 | | |
| loop phase margin, degrees | 85.0 | 84.2 | at least 60 | 86.2 / no crossing |
| high-pass corner, kHz | 30.5 | 33.8 | at most 1000 | |

Every row holds at both crossings, so nothing from them stands in `signoff/pending`. The
start-up figures are those of the 1 us ramp. The smallest V_R is at ff_cold_highr (0.280 V on
stage 2), and THD there is -47.6 dBc.

## Offset at ss_hot_lowr and ff_cold

`make mismatch` runs the same 30 fixed mismatch seeds as CI's offset row, once at ss_hot_lowr
and once at ff_cold. The figures come from that run on this tree, with the gain stages
extracted and the other cells from their schematics.

| corner | least vos, mV | greatest vos, mV | sigma, mV | mean - 3 sigma, mV | mean + 3 sigma, mV | limit |
|---|---|---|---|---|---|---|
| ss_hot_lowr | -3.79 | 3.07 | 1.73 | -5.42 | 4.99 | within ±20 |
| ff_cold | -4.10 | 2.37 | 1.66 | -5.77 | 4.17 | within ±20 |

No sample failed. For comparison, CI's run at tt gives -5.52 to 4.54 mV.
