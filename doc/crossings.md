# Crossings and off-typical runs

The crossings are the combinations that the specification's ranges allow but the locked
corners leave out. ss at 100 C and 1.62 V with low R was the first one to break the first cut,
so it is now the locked corner ss_hot_lowr. Three run outside CI from `crossings/crossings.toml`
with `make crossings`, in both gain settings:

- ff_cold_highr: ff, -40 C, 1.98 V, high R and C. Smallest V_R, and in the low setting the
  fast junctions against the compensation's oxide capacitor with the most damped coils.
- ff_hot_lowv: ff, 100 C, 1.62 V, typical R and C.
- ss_cold_lowr: ss, -40 C, 1.62 V, low R and C. The slow sources' lead with the least damped
  coils, added with the gain step.

## Crossings

The figures below come from `make crossings` (benches ac, thd, pam4, startup and loop at gsel
high; ac, thd, pam4 and loop at gsel low) on this tree, with both gain stages extracted from
their layout and the other cells from their schematics.

These figures were made before power-down was added and have not been rerun since. Power-down
added devices to the bias, the buffer and the offset integrator. Between the release runs before
and after it, at the locked corners, gain moved by up to 0.07 dB, bandwidth by up to 0.06 GHz and
delay variation by up to 0.31 points, while THD moved by up to 3.3 dB (ff_cold, better) and RLM
by up to 0.012 (tt, worse), so the crossings' THD and RLM figures here are the least current.

| figure | limit or rule | ff_cold_highr high / low | ff_hot_lowv high / low | ss_cold_lowr high / low |
|---|---|---|---|---|
| gain, dB | 12.5 to 15.5 / 6.5 to 9.5 | 14.58 / 8.24 | 13.98 / 7.67 | 13.44 / 7.20 |
| bandwidth, GHz | at least 1.2 | 1.98 / 1.65 | 2.05 / 1.91 | 2.77 / 2.79 |
| group-delay variation, % | at most 10 | 2.68 / 18.95 | 0.46 / 9.63 | 7.24 / 5.73 |
| THD at 400 mVppd, dBc | at most -40 | -47.7 / -48.4 | -52.7 / -53.9 | -47.5 / -48.1 |
| PAM4 RLM | at least 0.92 | 0.986 / 0.990 | 0.989 / 0.988 | 0.985 / 0.989 |
| PAM4 outer-level spread, mV | 392 to 408 | 400.7 / 400.3 | 400.2 / 400.1 | 399.9 / 399.9 |
| stage-1 tail margin, V | at least 0.05 | 0.313 / 0.313 | 0.248 / 0.248 | 0.236 / 0.236 |
| stage-2 tail margin, V | at least 0.05 | 0.736 / 0.736 | 0.222 / 0.222 | 0.316 / 0.316 |
| follower Vgs, V |  | 0.694 / 0.694 | 0.694 / 0.694 | 0.779 / 0.779 |
| buffer output common mode, V |  | 1.000 / 1.000 | 0.513 / 0.513 | 0.539 / 0.539 |
| buffer sink margin, V | at least 0.2 | 0.937 / 0.937 | 0.395 / 0.395 | 0.465 / 0.465 |
| OTA ceiling margin, V | at least 0.05 | 0.184 / 0.184 | 0.484 / 0.484 | 0.095 / 0.095 |
| bias core margin, V | at least 0.1 | 0.112 / 0.112 | 0.135 / 0.135 | 0.150 / 0.150 |
| bias current, uA | at least 1 | 18.1 / not run | 30.4 / not run | 27.4 / not run |
| start-up leg, % | at most 1 | 4.5e-05 / not run | 0.00011 / not run | 0.00099 / not run |
| loop DC gain, dB |  | 44.9 / 41.8 | 42.3 / 39.3 | 42.0 / 39.1 |
| loop crossover, kHz |  | 32.5 / 23.0 | 36.2 / 25.8 | 45.6 / 32.6 |
| loop phase margin, degrees | at least 60 | 85.1 / 86.8 | 84.3 / 86.3 | 84.8 / 86.6 |
| high-pass corner, kHz | at most 1000 | 30.1 / 21.8 | 33.1 / 24.3 | 42.0 / 30.8 |

At gsel high every row holds at all three crossings. At gsel low the delay variation at
ff_cold_highr is 18.9%, against the 10% of row gd_var_low, and it is listed in
`signoff/pending` (key crossing_gd_var_low). There the sources' junctions are at their fast,
small corner while the compensation's MOS capacitor follows the oxide, which hardly moves, so
the compensation's lag outweighs the degeneration's lead and the delay falls over the band;
high R also raises m. Row gd_var_low is met at the five sign-off corners only. It fails with
high R on typical or fast transistors, with typical R on fast transistors at 1.8 V and above,
and at ss, 1.98 V, -40 C. A compensation that follows the junctions' corner would hold it,
but it needs a switch that passes the outputs' DC level (1.1 to 1.65 V). One scratch run with
a pfet in place of the compensation's unit, the capacitor behind it, cut the high setting's
residual but left its delay variation at 9 to 12% over the corners, and was not pursued. Every
other row holds at gsel low. The start-up figures are those of the 1 us ramp.

## Mixed R and C corners

The locked corners pair low R with low C and high R with high C, so the high setting's MIMs
(about 0.3 pF on each source) are never seen at their high corner with low R, nor at their
low corner with high R. signoff's sky130 corners take res and cap together, so these cases
were run as plain ngspice decks: the release run's own ac and stage decks, copied with the cap
parameter and rescap files swapped, and run with signoff's `.spiceinit`. Stages extracted,
other cells schematic.

| case | gsel high: bandwidth, GHz | gsel high: delay variation, % | gsel low: delay variation, % | same corner in the release run (high bw, high gd, low gd) |
|---|---|---|---|---|
| ss_hot_lowr, cap high | 2.48 | 7.90 | 7.73 | 2.41, 6.44, 7.82 |
| ff_cold, cap high | 3.04 | 5.98 | 4.17 | 2.95, 4.63, 4.10 |
| ss_hot, cap low | 1.68 | 1.20 | 6.56 | 1.73, 1.37, 6.71 |

The stage bench at ss_hot with cap low gave stage_bw = 2.08 GHz (row at least 2.0), where the
same deck at its own corner gave 2.16 GHz (`signoff run signoff/gain_stage.toml --release`).
Every case holds its row.

## Offset at ss_cold, ss_hot_lowr and ff_cold

`make mismatch` runs the same 30 fixed mismatch seeds as CI's offset rows, at ss_cold,
ss_hot_lowr and ff_cold, in both gain settings (rows offset and offset_low). Figures from that
run on this tree, gain stages extracted and the other cells from their schematics.

| corner | gsel | least vos, mV | greatest vos, mV | sigma, mV | mean - 3 sigma, mV | mean + 3 sigma, mV | limit |
|---|---|---|---|---|---|---|---|
| ss_cold | high | -3.85 | 1.56 | 1.39 | -6.09 | 2.26 | within ±20 |
| ss_cold | low | -3.84 | 1.54 | 1.37 | -6.03 | 2.20 | within ±20 |
| ss_hot_lowr | high | -2.62 | 3.11 | 1.50 | -5.03 | 3.96 | within ±20 |
| ss_hot_lowr | low | -2.62 | 3.10 | 1.49 | -5.00 | 3.93 | within ±20 |
| ff_cold | high | -3.05 | 2.36 | 1.40 | -5.28 | 3.10 | within ±20 |
| ff_cold | low | -3.04 | 2.34 | 1.38 | -5.25 | 3.06 | within ±20 |

No sample failed. ss_cold, where the OTA has its least ceiling margin and its lowest gain,
shows the largest mean (-1.9 mV). The loop acts on stage 1's loads, and the gain setting moves
the offset by under 0.1 mV.

## Wire-load sensitivity

The routes between cells are estimates until the core is assembled. `make sensitivity` runs
the ac bench at the five corners with 0, 20 and 40 fF added on o1, o2, l1 and l2 (both sides,
through the c_stage and c_coil parameters), each case with the rows of both gain settings.
Figures from that run on this tree, stages extracted and other cells schematic. Bandwidth in
GHz, delay variation in %.

| added | setting | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
|---|---|---|---|---|---|---|
| 0 fF | high | 2.19, 2.14 | 1.90, 1.65 | 1.73, 1.37 | 2.95, 4.63 | 2.41, 6.44 |
| 20 fF | high | 1.96, 1.67 | 1.71, 2.90 | 1.56, 4.09 | 2.65, 1.54 | 2.19, 3.28 |
| 40 fF | high | 1.76, 5.29 | 1.54, 6.95 | 1.41, 8.41 | 2.37, 1.42 | 1.99, 0.69 |
| 0 fF | low | 2.06, 6.79 | 1.80, 7.99 | 1.70, 6.71 | 2.69, 4.10 | 2.53, 7.82 |
| 20 fF | low | 1.82, 11.39 | 1.59, 13.18 | 1.51, 12.53 | 2.36, 7.76 | 2.28, 2.67 |
| 40 fF | low | 1.61, 15.60 | 1.42, 17.88 | 1.35, 17.72 | 2.08, 11.15 | 2.05, 2.20 |

The gain does not move (13.44 to 14.60 dB high, 7.22 to 8.27 dB low). The high setting holds
every row with 40 fF more, though the stretch bandwidth of 1.5 GHz is missed at ss_hot (1.41).
The low setting is the sensitive one: 20 fF more puts its delay variation over the 10% row at
tt, ss_cold and ss_hot (11.4 to 13.2%), because the node capacitance upsets the balance of the
degeneration's lead against the compensating lag. The assembled core's routes must therefore
come within about 10 fF of the estimates (c_stage 10 fF, c_coil 20 fF), or the compensation
capacitor is re-centred on them.

## Gate resistance

The kit's MOS models have gate resistance off and the extraction is capacitance only, so the
poly's resistance is carried as an estimate in series with each gate in oveline_core
(`r_pair`, `r_follower`, `r_aux` in spice/coil.spice).

- **Pair, 45 ohm a side, from the drawn stage.** Eight 10.5 x 0.18 um fingers a side, now
  contacted at both ends. One finger end to end is 48.2 ohm/sq x 10.5 / 0.18 = 2812 ohm; fed
  from both ends it acts as a twelfth of that, 234 ohm. Each end adds about 0.85 squares of
  neck (41 ohm), a 152 ohm poly contact and a 9.3 ohm mcon, 202 ohm, so 101 ohm for both ends
  in parallel. 335 ohm a finger, 41.9 ohm for eight, and about 3 ohm of vias and metal:
  45 ohm. Sheet and contact figures from the kit's Magic tech file. With the one-end contacts
  drawn before, the same count gives about 142 ohm.
- **Follower, 16 ohm, estimated before its layout.** 84/0.25 um in 12 fingers of 7 um,
  contacted at both ends: 48.2 x 28 / 12 = 112 ohm a finger plus 76 ohm of contacts, 188 / 12.
- **Aux pair, 78 ohm, estimated before its layout.** 20/0.5 um in 2 fingers of 10 um, both
  ends: 80 + 76 ohm a finger, halved. It sits on ctl and vref, which move at kHz.

Effect, from `signoff sim signoff/oveline.toml ac` at the five corners on this tree with the
estimates and with them set to 1 mohm (`--at r_pair=0.001 --at r_follower=0.001
--at r_aux=0.001`), stages extracted, other cells schematic:

| figure | without | with the estimates |
|---|---|---|
| bandwidth at gsel high, GHz (tt, ss_hot) | 2.35, 1.82 | 2.19, 1.73 |
| delay variation at gsel high, worst, % | 8.9 (ss_hot_lowr) | 6.4 (ss_hot_lowr) |
| bandwidth at gsel low, GHz (tt, ss_hot) | 2.15, 1.75 | 2.06, 1.70 |
| delay variation at gsel low, worst, % | 9.4 (ss_hot_lowr) | 8.0 (ss_cold) |
| input-referred noise, uV (tt, ss_hot) | 155, 189 | 161, 196 |

The series resistance damps the peaking, so it lowers the delay variation while it costs
5 to 7% of bandwidth and 4% of noise. The coils (7.5 and 4.55 nH) and the high setting's
MIMs are fitted with the estimates in place.

The delay compensation's MOS capacitor has a channel resistance that the quasi-static models
leave out. At L = 0.5 um it is about 22 ohm at ss, 100 C with the gate at 1.1 V (a single-device
run in the design review), under a tenth of the load unit in series with it. It lies inside
the drawn cell, so no run carries it.

## gsel left open

The pin has a pull-up of two 0.42/20 um pfets in series in each stage. A copy of the ac deck
whose gsel source drives nothing, so that only the pull-ups hold the pin, gave the same figures
as gsel high at the five corners (gain 13.44 to 14.60 dB, bandwidth 1.73 to 2.95 GHz, delay
variation 1.37 to 6.44%), from `signoff sim` with that deck on this tree's stages, extracted,
and the other cells from their schematics. The deck is a scratch copy and is not kept.

## Power-down

`make crossings-pd` runs the power bench with pd high and the three cases of the wake bench
at the three crossings and at ff, 100 C and 1.98 V (ff_hot_highv), the corner of the most
leakage, with both gain stages extracted and the other cells from their schematics, on this
tree.

| figure | limit of the row | ff_cold_highr | ff_hot_lowv | ss_cold_lowr | ff_hot_highv |
|---|---|---|---|---|---|
| supply current in power-down, uA | at most 5 | 0.0033 | 2.48 | 0.00045 | 5.23 |
| wake-up after 20 us of power-down, us | at most 5 | 0.68 | 0.70 | 0.78 | 0.61 |
| wake-up with ota from 0 V, us | at most 50 | 29.6 | 24.6 | 12.6 | 22.7 |
| wake-up with ota from vdd, us | at most 50 | 37.5 | 15.6 | 22.9 | 18.2 |
| outputs in power-down, mV | | 0.00 | 3.2 | 0.06 | 6.1 |

The power-down current misses its 5 uA at ff_hot_highv by 0.23 uA. It is leakage: with the
buffer's drain switch at 120 um it was 9.55 uA there, so that switch alone leaks about 4 uA
per 60 um at that corner, and the rest comes from the other off devices. A high-threshold
drain switch or a longer one would cut it; neither has been tried. The row is specified at the
locked corners, where it is at most 0.074 uA, and this figure stands in `signoff/pending`.

The first runs at ff_hot_highv found the end of the boost kicking the held node (53 us of
wake-up in the short case), which was fixed before these figures were made
(`doc/failures.md`).

