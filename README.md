# Oveline

Oveline is a linear differential post-amplifier IP for the PAM4 receive lane of an optical
link. It sits between an external TIA and the lane's sampler and gives 14 dB with a group
delay that stays flat to 1 GHz, so the four PAM4 levels keep their spacing and the eye stays
open. It is built on SKY130 at 1.8 V (1.62 to 1.98 V) for -40 to 100 C, and draws about
12 mW.

Two identical resistively loaded nfet_01v8 pairs carry the gain. Their res_high_po loads sit
under shunt-peaking coils tuned for flat delay (m = R²C/L = 3.1) rather than flat gain. An
nfet_01v8_lvt source follower drives the 150 fF load, a constant-gm beta multiplier biases
everything so that the gain follows a resistor ratio, and an offset loop senses the output,
integrates on a MIM capacitor and steers an auxiliary pair on stage 1's loads.

```
             coils to vdd (outside the core)
               l1p l1n             l2p l2n
                 |                   |
 inp, inn ─▶ gain_stage ─o1p,o1n─▶ gain_stage ─o2p,o2n─▶ out_buffer ─▶ outp, outn
                xs1          ▲        xs2                               │
                             │ dp,dn                                    │ sense
                        offset_aux ◀─ ctl ── offset_integrator ◀────────┘
                             ▲ vref            ▲ vbp
                        bias_cgm (beta multiplier, start-up): vbn, vbp, vref
```

## Results

All figures are from `signoff run signoff/oveline.toml` on the first-cut schematic, with
junction areas and estimated wire loads. No layout has been extracted yet. The worst corner
is the one of the locked corners (tt, ss_cold, ss_hot, ff_cold) farthest toward the limit.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| gain at 10 MHz | 12.5 to 15.5 dB | 14.58 dB | 15.71 dB at ss_cold (missed) | schematic |
| -3 dB bandwidth | at least 1.2 GHz | 2.64 GHz | 1.89 GHz at ss_hot | schematic |
| group-delay variation, 0.1 to 1 GHz | at most 10% | 1.16% | 2.66% at ff_cold | schematic |
| THD at 400 mVppd, 250 MHz | at most -40 dBc | -50.3 dBc | -39.6 dBc at ss_hot (missed) | schematic |
| PAM4 RLM, 200 symbols at 2 GBd | at least 0.95 (tt), 0.92 | 0.989 | 0.959 at ss_hot | schematic |
| PAM4 outer-level spread | 392 to 408 mV | 399.8 mV | 399.5 mV at ss_hot | schematic |
| output offset, mean + 3 sigma, 30 samples | at most 20 mV | 6.09 mV | (tt only) | schematic |
| power at 1.8 V | at most 30 mW | 12.33 mW | (tt only) | schematic |
| high-pass corner | at most 1000 kHz | 52.4 kHz | 73.7 kHz at ff_cold | schematic |
| offset-loop phase margin | at least 60 degrees | 85.2 | 84.6 at ff_cold | schematic |
| bias after a supply ramp, over its DC value | 0.95 to 1.05 | 1.000 | 1.000 | schematic |
| bias current after the ramp | at least 1 uA | 25.0 uA | 15.5 uA at ss_cold | schematic |
| start-up leg after the ramp | at most 1% | 0.0001% | 0.0004% at ff_cold | schematic |
| input-referred noise, 1 MHz to 1.2 GHz (stretch) | at most 300 uV | 189 uV | 230 uV at ss_hot | schematic |
| model bandwidth against the transistors | at most 10% | not built | | |

Open items, each with its figure and reason, are listed in `signoff/pending`. The crossings
(passives against transistors, fast and hot at low supply) were run once outside CI and are
recorded in `doc/crossings.md`.

![Gain and group delay at tt](doc/ac_tt.png)

![PAM4 output eye at tt](doc/pam4_tt.png)

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. It runs
every bench at every locked corner and holds each figure to the specification's limits.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, which is not a sign-off.

## Use

Two commands do all the set-up on a fresh machine with the tools and the SKY130 PDK under
`$PDK_ROOT`:

```
make          # netlists, the ac, thd and pam4 benches at tt, and the plots in doc/
make test     # tests of the budget script, the THD and RLM measurements and the PAM4 pattern
```

`make` installs gnuplot-nox from Debian's packages when it is missing. Other targets are
`make signoff` (the whole sign-off run), `make budget` (the error budget from the peaking
equations), `make crossings` (the crossing runs) and `make pattern` (regenerates the PAM4
pattern files). CI runs `.ci/run`.

## Contents

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: gain_stage, out_buffer, bias_cgm, offset_integrator, offset_aux |
| `spice/` | hand-written levels above: coil, oveline_core, oveline |
| `benches/` | ngspice decks: ac, thd, pam4, power, offset, loop, startup, noise; the PAM4 pattern and its generator |
| `measure/` | THD and RLM measurements, and the post scripts that the sign-off runs after thd and pam4 |
| `budget/` | error budget from the shunt-peaking equations |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `crossings/` | configuration for the crossing runs, outside CI |
| `tests/` | tests of our own measurements and scripts, their inputs and the planted faults |
| `doc/` | design review table, design failures, crossings and plots |

## Cell ports

| cell | ports |
|---|---|
| gain_stage | vdd vss inp inn outp outn lp ln vbn vbp |
| out_buffer | vdd vss inp inn outp outn vbn |
| bias_cgm | vdd vss vbn vbp vref |
| offset_integrator | vdd vss sp sn ctl vbp |
| offset_aux | vss ctl vref dp dn vbn |
| coil | a b, parameter l |
| oveline_core | vdd vss inp inn outp outn ctl_o ctl_i |
| oveline | vdd vss inp inn outp outn |

The stage is non-inverting (inp up gives outp up). The bias gives Iunit = 25 uA at tt, and
every sink is nfet_01v8 at L = 0.5 with 5 um of width for each Iunit.
