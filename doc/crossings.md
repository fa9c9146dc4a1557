# Crossings

The crossings are the combinations that the specification's ranges allow but the locked
corners leave out: ss at 100 C and 1.62 V with low R (largest DC drop), ff at -40 C and
1.98 V with high R (smallest V_R, over-peaking) and ff at 100 C and 1.62 V. They run outside
CI from `crossings/crossings.toml` with `make crossings`. The figures below are from that
run on the first-cut schematic (benches ac, thd, startup and loop), before any corner work.

| figure | ss_hot_lowr | ff_cold_highr | ff_hot_lowv | rule or limit |
|---|---|---|---|---|
| gain, dB | 5.80 | 16.88 | 13.07 | 12.5 to 15.5 |
| bandwidth, GHz | 2.60 | 2.47 | 2.44 | at least 1.2 |
| group-delay variation, % | 1.61 | 0.54 | 0.58 | at most 10 |
| THD, dBc | -36.6 | -42.4 | -39.5 | at most -40 |
| stage-1 tail margin, V | -0.082 | 0.190 | 0.030 | at least 0.05 |
| stage-2 tail margin, V | -0.113 | 0.608 | -0.020 | at least 0.05 |
| buffer output common mode, V | 0.18 | 0.82 | 0.28 | |
| buffer sink margin, V | -0.017 | 0.743 | 0.124 | at least 0.2 |
| OTA ceiling margin, V | 0.000 | 0.077 | 0.215 | at least 0.05 |
| stage-2 bleed at the peak, mV | -186 | -12 | -25 | at least 0 |
| bias current, uA | 45.2 | 14.7 | 29.7 | |
| start-up leg, % | 0.0001 | 0.0002 | 0.0001 | at most 1 |
| loop phase margin, degrees | no crossing | 86.2 | no crossing | at least 60 |

- At ss_hot_lowr the amplifier stops working. The constant-gm bias raises the current to
  1.8 times typical, both tails and the buffer sink fall into triode and the gain collapses.
  This is the second review case on the bleed: a fixed bleed fraction cannot hold stage 2's
  headroom there. The loop gain stays below one, so the loop has no crossover.
- At ff_hot_lowv the stage-2 tail is 20 mV short of its Vdsat and THD just misses.
- At ff_cold_highr the gain is 1.4 dB over its limit, since the short pair's gm does not
  follow the bias.
- The start-up circuit lets go at every crossing.

Each of these stands open in `signoff/pending` until the corner work mends it.
