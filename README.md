# Oveline

Oveline is a linear differential post-amplifier IP for the PAM4 receive lane of an optical
link. It sits between an external TIA and the lane's sampler and gives 14 dB with a group
delay that stays flat to 1 GHz, so the four PAM4 levels keep their spacing and the eye stays
open. It is built on SKY130 at 1.8 V (1.62 to 1.98 V) for -40 to 100 C, and draws about
13.5 mW. A static pin, `gsel`, steps the gain down by 6 dB to about 8 dB for a second, half-rate
link whose TIA delivers twice the swing, so 160 mVppd in still gives 400 mVppd out. A second
static pin, `pd`, powers the IP down to under a microamp at the sign-off corners (5.23 uA at
ff, 100 C and 1.98 V) and wakes it within about a microsecond, with the offset loop's
correction kept.

Two identical nfet_01v8 pairs carry the gain. Each has split tails with res_high_po
degeneration between its sources, made of the same units as its loads, so the gain rests on a
count of resistors in both settings. The degeneration is two matched branches of 2RL/3, each
with an nfet switch at its middle (the differential signal's virtual ground). With gsel low one
branch opens and Rs doubles, 3.2 dB a stage. Doubling Rs also lowers the zero that the sources'
0.7 pF makes with it to about 2 GHz, so in the low setting a load unit and an inverted MOS
capacitor on each output add a lag that keeps the delay flat. In the high setting a MIM across
each half of the switched branch sets a zero that gives back the bandwidth the extraction and
the compensation's residual take. The loads sit under shunt-peaking coils tuned for flat delay
rather than flat gain (m = R²C/L = 3.8 and 4.2 at tt on the drawn stages). An
nfet_01v8_lvt source follower in a deep n-well drives the 150 fF load. A constant-gm beta
multiplier biases everything, with its core at the pair's inversion level so the pair's gm
follows it over temperature. An offset loop senses the output, integrates on a MIM capacitor
and steers an auxiliary pair on stage 1's loads.

In power-down the bias core is cut in its zero state, the followers' drains are opened and the
outputs pulled to vss, and a switch isolates the integrator's capacitor, so its charge and with
it the loop's correction survive. At release the start-up fires again, the outputs return once
the bias is back, and the switch closes after a timer that follows the bias current, once the
OTA has recharged its mirror. After a long power-down, when the held level may have drifted, a
second tail and a second mirror double the OTA's slew rate for the first tens of microseconds.

A timed real-number SystemVerilog model (`model/oveline.sv`) serves the lane's simulations.
It takes gsel and pd, with a parameter set for each setting fitted at each corner from runs of the
blocks on the transistors, and its bandwidth agrees with the whole amplifier's within 0.74% in
both settings (rows model_bw and model_bw_low of the release run below, model against the
extracted gain stages and schematic cells). Its self-checking bench runs under Icarus
Verilog 13 and Verilator 5. The datasheet for users is
`doc/datasheet.md`.

```
             coils to vdd (outside the core)
               l1p l1n             l2p l2n
                 |                   |
 inp, inn ─▶ gain_stage ─o1p,o1n─▶ gain_stage ─o2p,o2n─▶ out_buffer ─▶ outp, outn
                xs1          ▲        xs2                               │
       gsel ───▶ both stages │ dp,dn                                    │ sense
         pd ───▶ bias, buffer, integrator                               │
                        offset_aux ◀─ ctl ── offset_integrator ◀────────┘
                             ▲ vref            ▲ vbp
                        bias_cgm (beta multiplier, start-up): vbn, vbp, vref
```

## Results

All figures are from the release run, `signoff run signoff/oveline.toml --release`, on this
tree. Both gain stages are simulated from the extraction of their drawn layout, with estimates
of the poly gate resistance in series with every gate. The bias, buffer and offset-loop cells
are simulated from their schematics with junction areas, and the routes between cells carry
estimated wire loads. signoff's own table calls every row "met on the schematic", because not
every block is drawn. The model's rows compare the model with the same transistor netlists.
The last line of the release run was `SIGNOFF PASS`.
`signoff run signoff/gain_stage.toml --release` ended in `SIGNOFF PASS`: zero DRC errors, an LVS
match with the switches, the compensation, the MIMs and the gsel inverters in it, and its stage
rows met on the extracted cell in both settings.

The specification's rows, at gsel high:

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
|---|---|---|---|---|---|---|
| gain at 10 MHz, dB | 12.5 to 15.5 | 14.25 | 13.47 | 13.71 | 14.59 | 13.38 |
| -3 dB bandwidth, GHz | at least 1.2 | 2.17 | 1.89 | 1.71 | 2.93 | 2.36 |
| group-delay variation, 0.1 to 1 GHz, % | at most 10 | 2.17 | 1.68 | 1.38 | 4.66 | 6.28 |
| THD at 400 mVppd, 250 MHz, dBc | at most -40 | -47.5 | -46.5 | -51.3 | -50.2 | -51.5 |
| PAM4 RLM, 200 symbols at 2 GBd | at least 0.95 (tt), 0.92 | 0.965 | 0.982 | 0.991 | 0.994 | 0.987 |
| PAM4 outer-level spread, mV | 392 to 408 | 400.1 | 400.0 | 400.0 | 400.1 | 399.9 |
| output offset, mean ± 3 sigma of 30 samples, mV | within ±20 | -4.31 to 2.68 | | | | |
| power at 1.8 V, mW | at most 30 | 13.49 | | | | |
| high-pass corner, kHz | at most 1000 | 34.8 | 25.0 | 26.1 | 48.9 | 41.5 |
| offset-loop phase margin, degrees | at least 60 | 84.4 | 86.0 | 84.9 | 83.8 | 83.8 |
| bias after a supply ramp, over its DC value | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| bias current after the ramp, uA | at least 1 | 26.3 | 18.1 | 25.9 | 27.0 | 39.7 |
| start-up leg after the ramp, % | at most 1 | 0.000012 | 0.080 | 0.000016 | 0.000015 | 0.0000079 |
| input-referred noise, 1 MHz to 1.2 GHz, uV (stretch) | at most 300 | 161 | 148 | 196 | 133 | 181 |
| model bandwidth against the transistors, % | at most 10 | 0.26 | 0.14 | 0.09 | 0.73 | 0.20 |

Offset and power are specified at tt only. The start-up figures are the worse of the 1 us
and 1 ms ramps. The low setting's rows are the project's own, with the limits of its plan, in
the same run at gsel low:

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
|---|---|---|---|---|---|---|
| gain at 10 MHz, dB | 6.5 to 9.5 | 7.88 | 7.21 | 7.36 | 8.26 | 7.19 |
| -3 dB bandwidth, GHz | at least 1.2 | 2.04 | 1.78 | 1.69 | 2.67 | 2.47 |
| group-delay variation, 0.1 to 1 GHz, % | at most 10 | 6.75 | 7.97 | 6.79 | 4.05 | 7.51 |
| THD at 400 mVppd, 250 MHz, dBc | at most -40 | -48.4 | -47.9 | -52.2 | -51.2 | -52.4 |
| PAM4 RLM, 200 symbols at 2 GBd | at least 0.95 (tt), 0.92 | 0.962 | 0.986 | | | |
| PAM4 outer-level spread, mV | 392 to 408 | 400.4 | 399.8 | | | |
| output offset, mean ± 3 sigma of 30 samples, mV | within ±20 | -4.29 to 2.66 | | | | |
| high-pass corner, kHz | at most 1000 | 25.3 | 18.3 | 19.0 | 35.7 | 30.8 |
| offset-loop phase margin, degrees | at least 60 | 86.3 | 87.5 | 86.6 | 85.8 | 85.7 |
| model bandwidth against the transistors, % | at most 10 | 0.32 | 0.24 | 0.31 | 0.31 | 0.33 |

The step is 6.3 to 6.4 dB at every corner. The PAM4 rows of the low setting run at tt and
ss_cold only, where THD has the least margin, so that CI stays within 30 minutes; row thd_low
holds its linearity at every corner. The plan aimed past the rows at 8 ± 1 dB, at least
1.78 GHz, at most 7.5% and at most -45 dBc: the bandwidth (1.69 GHz at ss_hot) and the delay
variation at ss_cold and ss_hot_lowr (7.97 and 7.51%) fall short of that aim, though they meet
the rows. The operating-point rules that these rows rest on are the project's own rows in the
same run, at gsel high (the gain setting does not move the operating point):

| rule, V | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
|---|---|---|---|---|---|---|
| stage-1 tail Vds over Vdsat | at least 0.05 | 0.258 | 0.268 | 0.238 | 0.283 | 0.185 |
| stage-2 tail Vds over Vdsat | at least 0.05 | 0.447 | 0.383 | 0.230 | 0.669 | 0.121 |
| buffer sink Vds over Vdsat at DC | at least 0.2 | 0.619 | 0.539 | 0.369 | 0.859 | 0.242 |
| OTA input ceiling over the sensed output | at least 0.05 | 0.290 | 0.066 | 0.371 | 0.219 | 0.426 |
| bias core Vds over Vdsat, least device | at least 0.1 | 0.185 | 0.111 | 0.183 | 0.149 | 0.114 |

Power-down's rows are the project's own, with the limits of its plan, in the same run. The
wake-up rows run on the whole amplifier with a 10 mV input offset; the start-up rows with pd
high hold it through the supply ramp and release it 1 us after, on the bias cell alone:

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
|---|---|---|---|---|---|---|
| supply current in power-down, uA | at most 5 | 0.0097 | 0.00045 | 0.051 | 0.0033 | 0.051 |
| the same with gsel held low, uA | at most 5 | 0.55 | 0.31 | 0.35 | 0.96 | 0.35 |
| wake-up after 20 us of power-down, us | at most 5 | 0.73 | 0.99 | 0.91 | 0.53 | 0.73 |
| wake-up with ota at 0 V or at vdd, the longer, us | at most 50 | 23.7 | 41.6 | 27.1 | 21.2 | 15.5 |
| bias 20 us after pd falls, over its DC value | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| offset-loop phase margin, boost on, degrees | at least 60 | 80.2 | 82.7 | 81.1 | 79.2 | 79.4 |
| bias after a ramp with pd high, over its DC value | 0.95 to 1.05 | 1.001 | 1.000 | 0.999 | 1.006 | 1.000 |
| bias current after that ramp, uA | at least 1 | 26.3 | 18.1 | 25.8 | 27.0 | 39.7 |
| start-up leg after that ramp, % | at most 1 | 0.32 | 0.19 | 0.20 | 0.45 | 0.13 |

The plan aimed past the rows at a wake-up within 2 us and a power-down current within 1 uA at
tt, and both are met. In power-down both outputs sit within 0.1 mV of vss at every corner
(vout_pd_v of the wake bench, same run). The wake-up rows use inp 10 mV below inn. With inp
10 mV above inn and ota from vdd the wake-up at ss_cold fails the 50 us row.

`signoff/pending` holds no row of either configuration. It lists three cases of the
project's own that CI does not run: crossing_gd_var_low, the low setting's delay variation
away from the five sign-off corners, above 10%; crossing_pd_current, the power-down current at
ff, 100 C and 1.98 V, 5.23 uA against 5 uA (`make crossings-pd`); and wake_long_inp_above_inn,
the long wake-up at ss_cold with inp 10 mV above inn, over 50 us. The crossings (fast and cold
with high R, fast and hot at 1.62 V, slow and cold with low R, in both settings), the mixed R
and C corners, the 30 mismatch samples at ss_cold, ss_hot_lowr and ff_cold, the wire-load
sensitivity and the gate-resistance estimates were run outside CI and are recorded in
`doc/crossings.md`, failures included: the low setting holds 10% of delay variation at the
five sign-off corners only. It fails at ff_cold_highr, with 20 fF more wire load than
estimated, with high R on typical or fast transistors, with typical R on fast transistors at
1.8 V and above, and at ss, 1.98 V, -40 C. The long PAM4 record and the THD sweep against
swing and frequency run on the model and are recorded in `doc/long_records.md` (gsel high,
before the gain step; not rerun).

![Gain and group delay at tt](doc/ac_tt.png)

![PAM4 output eye at tt](doc/pam4_tt.png)

![Gain stage layout](doc/gain_stage_layout.png)

## Sign-off

The project needs the `signoff` command and Icarus Verilog 13, both installed on the build
machine (Debian's Icarus 12 cannot compile the model), and Verilator 5, which `.ci/run`
installs from Debian's packages when it is missing. It runs
every bench at every locked corner and holds each figure to the specification's limits.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, which is not a sign-off. The release run,
`signoff run signoff/oveline.toml --release`, ended in `SIGNOFF PASS`.

## Use

Two commands do all the set-up on a fresh machine with the tools and the SKY130 PDK under
`$PDK_ROOT`:

```
make          # every netlist, the gain stage's layout, and the ac bench at tt with doc/ac_tt.png
make test     # the model's self-checking bench, and tests of the model fit, the THD, RLM and
              # eye measurements, the long-record drivers, the datasheet generator, the budget
              # scripts and the PAM4 pattern
```

`make` installs gnuplot-nox from Debian's packages when it is missing. Every target that
simulates builds the netlists and the layout first. Other targets are `make plots` (the ac, thd
and pam4 benches at tt, with `doc/ac_tt.png` and `doc/pam4_tt.png`), `make thd` and `make pam4`
(one bench at tt), `make layout` (the gain stage's GDS from its Magic script), `make layout-png`
(redraws `doc/gain_stage_layout.png` with KLayout's Python module from `$PYTHON_EXE`),
`make signoff` (the whole sign-off run), `make budget` (the gain, bandwidth and delay budget of
the degenerated stages at gsel high and low, from the peaking equations and the figures in
`budget/corners.tcl`), `make budget-inputs` (reruns the budget's two benches at every corner
and both gain settings and rewrites `budget/corners.tcl`), `make crossings` (the crossing runs),
`make crossings-pd` (the power-down current and the wake-up at the crossings and at ff, 100 C
and 1.98 V), `make mismatch` (30 offset samples at ss_cold, ss_hot_lowr and ff_cold), `make sensitivity`
(the ac bench at every corner and both gain settings with 0, 20 and 40 fF added on o1, o2, l1
and l2, each case in its own folder and log under `build/sensitivity/`) and `make pattern`
(regenerates the PAM4 pattern files). `SIM_CORES=N` holds `make mismatch`, `make sensitivity`
and `make budget-inputs` to N cores, and `SIM_STAGES=schematic` runs their gain stages from the
schematic while the layout lags it. The model has its own:
`make model` (the model bench at tt), `make model-parameters` (copies the parameter files
fitted by the last whole sign-off run into `model/corners/`), `make long-pam4` and
`make linearity` (the long records on the model), and `make datasheet` (the datasheet's
curves and tables from the last whole sign-off run). CI runs `.ci/run`, which builds with
`make`, signs off every configuration and runs `make test`. It installs the Debian packages it
uses when they are missing.

## Contents

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics: gain_stage, out_buffer, bias_cgm, offset_integrator, offset_aux |
| `layout/` | the gain stage's Magic Tcl script and the script that draws its PNG |
| `spice/` | hand-written levels above: coil, oveline_core, oveline |
| `benches/` | ngspice decks: ac, thd, pam4, power, offset, loop, startup, noise, wake, and stage for the drawn gain stage; each takes `.param gsel` (1 by default) and, but for wake and startup, which drive pd themselves, `.param pd` (0 by default); the PAM4 pattern and its generator |
| `model/` | the real-number model, its benches, the model bench's fit and block decks, the long-record drivers and the fitted parameters of each corner |
| `measure/` | THD, RLM and eye measurements, the post scripts that the sign-off runs after thd and pam4, the model fit and the tone-response measurement |
| `plots/` | gnuplot scripts of the curves in this file and in the datasheet |
| `budget/` | gain, bandwidth and delay budget of the degenerated stages in both settings, its two benches and its corner figures |
| `signoff/` | sign-off configurations of the amplifier and of the drawn gain stage, the locked limits and the pending list |
| `crossings/` | configuration for the crossing runs, outside CI |
| `tests/` | tests of our own measurements and scripts, their inputs and the planted faults |
| `doc/` | datasheet and its table generator, design review table, design failures, crossings, long records and plots |

## Cell ports

| cell | ports |
|---|---|
| gain_stage | vdd vss inp inn outp outn lp ln vbn gsel |
| out_buffer | vdd vss inp inn outp outn vbn pd |
| bias_cgm | vdd vss vbn vbp vref pd |
| offset_integrator | vdd vss sp sn ctl vbp pd |
| offset_aux | vss ctl vref dp dn vbn |
| coil | a b, parameter l |
| oveline_core | vdd vss inp inn outp outn ctl_o ctl_i gsel pd |
| oveline | vdd vss inp inn outp outn gsel pd |

The stage is non-inverting (inp up gives outp up). gsel is a static 1.8 V CMOS level: high
(or open, through a pull-up of 0.15 to 0.55 uA a stage) gives the specification's gain, low
gives the low setting. It enters each stage through an inverter pair. The bias gives Iunit = 26.3 uA at tt
(iref_ua of the startup bench, `signoff sim signoff/oveline.toml startup --corner tt`, bias
cell from its schematic), and every sink is nfet_01v8 at L = 0.5 with 12.5 um of width for
each Iunit.
