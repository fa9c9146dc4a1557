# Oveline datasheet

Oveline is a linear differential post-amplifier for the PAM4 receive lane of an optical link.
It sits between an external TIA and the lane's sampler, gives 14 dB and keeps its group delay
flat to 1 GHz, so the four PAM4 levels keep their spacing. A static pin, gsel, lowers the gain
for a second, half-rate link whose TIA gives twice the swing. It is built on SKY130 for a 1.8 V
supply and runs from -40 to 100 C.

Two identical nfet_01v8 differential pairs carry the gain. Each has split tails with a
res_high_po degeneration resistor between its sources and res_high_po loads under
shunt-peaking coils. The coils are tuned for flat delay rather than flat gain. An
nfet_01v8_lvt source follower in a deep n-well drives the output. A constant-gm beta
multiplier with its own start-up circuit biases every block, so the gain rests on a ratio of
resistors. An offset loop senses the output, integrates on a MIM capacitor and steers an
auxiliary pair on stage 1's loads. The input is DC-coupled and the loop removes the offset
below its high-pass corner. The IP has no trim. Its two digital pins are gsel and pd, which
powers it down (under Power-down).

The gain step is made in the degeneration of both gain stages, which step together. Each
stage's degeneration is two matched branches of 2RL/3 with an nfet switch at the middle of
each, on the virtual ground. One switch is always on and only matches the other, so the
switches' resistance adds to both settings alike. With gsel high both branches conduct and the
stages have the specification's gain. With gsel low one branch opens and the degeneration
doubles, which brings the amplifier down to the low setting's 8 dB (row gain_low holds 6.5 to
9.5 dB), so 160 mVppd at the input still gives the 400 mVppd that the sampler expects.

Doubling the degeneration also moves the zero of the source capacitance down toward the band,
and the group delay would then rise with frequency. To hold it flat, gsel low also connects
one load unit in series with an inverted nfet MOS capacitor (23.2 um by 0.5 um, about 97 fF
from its gate area) on each stage output, whose lag offsets the zero's lead. With gsel high the capacitor's channel is
cut off and about 23 fF of it remains on the output. In the high setting a 12 by 12 um MIM
across each half of the switched branch adds about 0.3 pF to each source, and the zero it sets
gives back the bandwidth that the extraction and that residue take. gsel enters each stage through an
inverter pair, so the switch and the capacitor see full rails whatever drives the pin.

## Block diagram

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

gsel goes to both gain stages, and pd to bias_cgm, out_buffer and offset_integrator. The IP is the SPICE subcircuit `oveline` in
`spice/oveline.spice`. It closes the offset loop of `oveline_core` (`spice/oveline_core.spice`),
which holds every instance, the four coils, the wire-load estimates and the gate-resistance
estimates. The gain stage is drawn (`layout/gain_stage.tcl`). The bias, the buffer and the
offset-loop cells are schematics in `cells/`.

## Pins

| pin | type | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| inp | input | positive input, DC-coupled, 1.2 V common mode |
| inn | input | negative input |
| outp | output | positive output, source follower |
| outn | output | negative output |
| gsel | input | gain select, static 1.8 V CMOS, high for 14 dB, weak pull-up |
| pd | input | power-down, static 1.8 V CMOS, high to power down, no pull |

gsel is a CMOS input at the supply's levels. At vdd it selects the specification's 14 dB, and
at vss the low setting, whose rows are under Electrical characteristics. Each gain stage pulls
the pin up with two long pfets in series (L = 20 um each), so an open pin gives the high setting
and any driver overrides the pull-up. gsel must be static. It is set before the link carries
data and then held. A change steps the gain and the offset that the loop has settled. The wake
bench changes gsel once on the transistors, and the table under Power-down gives how long the
output difference takes to settle.

The amplifier is non-inverting (inp up gives outp up). The coil nodes l1p, l1n, l2p and l2n are
inside `oveline_core` and are not pins of `oveline`. They are described under Coils.

## Operating conditions

Every figure in this datasheet was simulated under these conditions, which are those of the
benches.

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V, 1.8 V typical |
| temperature | -40 to 100 C |
| input common mode | 1.2 V |
| source | 100 ohm differential, 50 ohm on each input |
| load | 150 fF from each output to vss |
| gain setting | gsel at vdd (high) or at vss (low), static |
| output swing for THD and PAM4 | 400 mVppd differential |
| PAM4 rate | 2 GBd |

The five sign-off corners pair each process with its passives, and the last one crosses
them. They come from `signoff/oveline.limits.toml`.

| corner | process | vdd, V | temperature, C | resistors and capacitors | what it stresses |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | reference |
| ss_cold | ss | 1.62 | -40 | high | headroom, smallest load drop (THD) |
| ss_hot | ss | 1.62 | 100 | high | bandwidth, highest m |
| ff_cold | ff | 1.98 | -40 | low | lowest m, least damped coils |
| ss_hot_lowr | ss | 1.62 | 100 | low | largest bias current and DC drops |

The output common mode moves with the supply, the stage-2 load drop and the follower's Vgs,
so the sampler's input must accept the whole range below. The delay is the amplifier's latency
at 100 MHz. Both come from the ac bench's operating point in the run named under Electrical
characteristics, at gsel high and, in the lines marked so, at gsel low.

<!-- generated by doc/datasheet.tcl: operating -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
| --- | --- | --- | --- | --- | --- | --- |
| output common mode | V | 0.7101 | 0.6035 | 0.4829 | 0.9305 | 0.3745 |
| group delay at 100 MHz | ps | 131.8 | 148.6 | 159 | 105.1 | 121.3 |
| output common mode, gsel low | V | 0.7101 | 0.6035 | 0.4829 | 0.9305 | 0.3745 |
| group delay at 100 MHz, gsel low | ps | 125.8 | 141.4 | 146.6 | 103.5 | 106.4 |
<!-- end operating -->

## Electrical characteristics

<!-- generated by doc/datasheet.tcl: run -->
The tables of this datasheet were written by `doc/datasheet.tcl` from the run in
`build/signoff/oveline`, made by `signoff run signoff/oveline.toml --release` and finished
2026-12-25 15:01 UTC (the time of its report.json). Its last line was `SIGNOFF PASS`.
<!-- end run -->

Every transistor figure comes from both gain stages simulated from the extraction of their
drawn layout, with bias_cgm, out_buffer, offset_integrator and offset_aux simulated from
their schematics with junction areas. The routes between cells carry estimated wire loads.
signoff's own table calls these rows "met on the schematic", because not every block is
drawn. The source column gives the exact split for each row's bench. The start-up rows
simulate the bias cell alone, from its schematic.

- The table below is at gsel high, the setting that the specification describes. The rows at
  gsel low follow under Low gain.
- Offset and power are specified at tt only. The offset row holds mean - 3 sigma and
  mean + 3 sigma of 30 fixed mismatch samples as its minimum and maximum, and their mean as
  its typical value.
- The start-up rows are run after supply ramps of 1 us and 1 ms (tramp). The typical column
  gives the worse of the two at tt.
- Stretch rows are printed and gate nothing.
- A row whose status is not "met" is open, and stands in `signoff/pending` with its reason.
  "not measured" means that the run has no value for the row.

<!-- generated by doc/datasheet.tcl: electrical -->
| parameter | unit | limit | minimum | typical (tt) | maximum | worst at | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Differential gain at 10 MHz | dB | 12.5 to 15.5 | 13.38 | 14.25 | 14.59 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| -3 dB bandwidth | GHz | at least 1.2 | 1.715 | 2.172 | 2.926 | ss_hot | gain_stage extracted, other cells schematic | met |
| Group-delay variation, 0.1 to 1 GHz | % | at most 10 | 1.383 | 2.165 | 6.28 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| THD at 400 mVppd, 250 MHz | dBc | at most -40 | -51.48 | -47.46 | -46.45 | ss_cold | gain_stage extracted, other cells schematic | met |
| Output swing of the THD test | mV | 392 to 408 | 399.7 | 399.8 | 400 | ss_hot | gain_stage extracted, other cells schematic | met |
| PAM4 RLM at tt |  | at least 0.95 | 0.9647 | 0.9647 | 0.9647 | tt | gain_stage extracted, other cells schematic | met |
| PAM4 RLM |  | at least 0.92 | 0.9647 | 0.9647 | 0.9936 | tt | gain_stage extracted, other cells schematic | met |
| PAM4 outer-level spread | mV | 392 to 408 | 399.9 | 400.1 | 400.1 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| Output offset, mean ± 3 sigma of 30 samples | mV | -20 to 20 | -4.312 | -0.8167 | 2.678 | tt, 3sigma of 30 samples | gain_stage extracted, other cells schematic | met |
| Supply power at 1.8 V | mW | at most 30 | 13.49 | 13.49 | 13.49 | tt | gain_stage extracted, other cells schematic | met |
| High-pass corner | kHz | at most 1000 | 25.03 | 34.84 | 48.88 | ff_cold | gain_stage extracted, other cells schematic | met |
| Offset-loop phase margin | deg | at least 60 | 83.77 | 84.42 | 86.02 | ff_cold | gain_stage extracted, other cells schematic | met |
| Bias after a supply ramp, over its DC value |  | 0.95 to 1.05 | 1 | 1 | 1 | ss_cold tramp=1e-06 | bias_cgm schematic | met |
| Bias current after a supply ramp | uA | at least 1 | 18.15 | 26.26 | 39.74 | ss_cold tramp=1e-06 | bias_cgm schematic | met |
| Start-up leg current after a supply ramp | % | at most 1 | 7.514e-07 | 1.203e-05 | 0.07963 | ss_cold tramp=1e-06 | bias_cgm schematic | met |
| Model bandwidth against the transistors | % | at most 10 | 0.08911 | 0.255 | 0.7318 | ff_cold | model against gain_stage extracted, other cells schematic | met |
| Input-referred noise, 1 MHz to 1.2 GHz | uVrms | at most 300 | 133.2 | 161.4 | 196.4 | ss_hot | gain_stage extracted, other cells schematic | met (stretch) |
| -3 dB bandwidth, stretch | GHz | at least 1.5 | 1.715 | 2.172 | 2.926 | ss_hot | gain_stage extracted, other cells schematic | met (stretch) |
<!-- end electrical -->

### Low gain

These rows are the design's own, with limits that the design sets for the low setting, and
come from the same run as the table above. Each runs its bench with gsel at vss (`at = {gsel = 0}` in
`signoff/oveline.toml`), and the benches keep the 400 mVppd output of the high setting. The
PAM4 rows run at tt and ss_cold only, because ss_cold has the least THD margin and thd_low holds
the linearity at every corner.

<!-- generated by doc/datasheet.tcl: electrical_low -->
| parameter | unit | limit | minimum | typical (tt) | maximum | worst at | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Differential gain at 10 MHz, gsel low | dB | 6.5 to 9.5 | 7.193 | 7.882 | 8.265 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| -3 dB bandwidth, gsel low | GHz | at least 1.2 | 1.685 | 2.045 | 2.669 | ss_hot | gain_stage extracted, other cells schematic | met |
| Group-delay variation, 0.1 to 1 GHz, gsel low | % | at most 10 | 4.051 | 6.747 | 7.971 | ss_cold | gain_stage extracted, other cells schematic | met |
| High-pass corner, gsel low | kHz | at most 1000 | 18.25 | 25.29 | 35.67 | ff_cold | gain_stage extracted, other cells schematic | met |
| THD at 400 mVppd, 250 MHz, gsel low | dBc | at most -40 | -52.36 | -48.39 | -47.89 | ss_cold | gain_stage extracted, other cells schematic | met |
| Output swing of the THD test, gsel low | mVppd | 392 to 408 | 399.7 | 399.9 | 400.1 | ss_hot | gain_stage extracted, other cells schematic | met |
| PAM4 RLM at tt, gsel low |  | at least 0.95 | 0.9615 | 0.9615 | 0.9615 | tt | gain_stage extracted, other cells schematic | met |
| PAM4 RLM, gsel low |  | at least 0.92 | 0.9615 | 0.9615 | 0.9861 | tt | gain_stage extracted, other cells schematic | met |
| PAM4 outer-level spread, gsel low | mVppd | 392 to 408 | 399.8 | 400.4 | 400.4 | tt | gain_stage extracted, other cells schematic | met |
| Output offset, mean ± 3 sigma of 30 samples, gsel low | mV | -20 to 20 | -4.291 | -0.8167 | 2.658 | tt, 3sigma of 30 samples | gain_stage extracted, other cells schematic | met |
| Offset-loop phase margin, gsel low | degrees | at least 60 | 85.73 | 86.27 | 87.52 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| Model bandwidth against the transistors, gsel low | % | at most 10 | 0.2376 | 0.3158 | 0.3298 | ss_hot_lowr | model against gain_stage extracted, other cells schematic | met |
<!-- end electrical_low -->

Row gd_var_low is met at the five sign-off corners only. It fails with high R on typical or
fast transistors, with typical R on fast transistors at 1.8 V and above, and at ss, 1.98 V,
-40 C.

### Design rules

These rows are the design's own. They hold the operating point that the specification's
rows rest on, and come from the ac bench of the same run at gsel high.

<!-- generated by doc/datasheet.tcl: project -->
| parameter | unit | limit | minimum | typical (tt) | maximum | worst at | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Stage-1 tail Vds over Vdsat | V | at least 0.05 | 0.1853 | 0.258 | 0.283 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| Stage-2 tail Vds over Vdsat | V | at least 0.05 | 0.1205 | 0.4472 | 0.6693 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| Buffer sink Vds over Vdsat at DC | V | at least 0.2 | 0.2421 | 0.6186 | 0.8591 | ss_hot_lowr | gain_stage extracted, other cells schematic | met |
| OTA input ceiling over the sensed output | V | at least 0.05 | 0.06592 | 0.2902 | 0.426 | ss_cold | gain_stage extracted, other cells schematic | met |
| Bias core Vds over Vdsat, least device | V | at least 0.1 | 0.111 | 0.1845 | 0.1845 | ss_cold | gain_stage extracted, other cells schematic | met |
<!-- end project -->

### Power-down

pd high powers the IP down. Each cell that takes it buffers it with its own gates. The bias
core is cut in its zero state (pg to vdd, ng to vss) and vbn and vbp are clamped to their off
rails, which turns off every tail and sink, and the start-up circuit is held off. The followers'
drains are opened and both outputs are pulled to vss. The offset loop keeps its correction: a
switch between the OTA and the 12.8 pF integrator node opens before the bias falls, the
follower that drives ctl is opened so that ctl holds too, and the OTA's bias is cut.

At release the start-up fires again and the bias returns within about a microsecond. The
followers' drains close only once vbn is back, so the outputs come up from vss and never sit
near vdd. The integrator's switch closes after a timer whose delay follows the bias current
(about 5 us at ss_cold), once the OTA's mirror has recharged, so the recharge does not reach
the held node. Until then the output difference is already back at its settled value, since
ota and ctl held it. For tens of microseconds after release a second tail and a second mirror
double the OTA's current, so that after a long power-down, when the held level may have
drifted to either rail, the loop slews back twice as fast. Tail and mirror switch together, so
the end of the boost leaves the held level where it was. The loop's phase margin with the
boost held on is a row of its own.

pd must be driven, and is static like gsel: every wake-up figure below is from a pd edge
after the IP has settled. The pin has no pull, so an open pin is not a defined state. gsel may
be held low in power-down, and its pull-ups then draw the current in the gsel-low row.

The wake bench drives a 10 mV differential DC input (inp below inn), so that the loop holds a
real correction, and measures from pd falling until the bias is within 5% of its DC value, the
output difference within 5 mV and the output common mode within 10 mV of their settled values,
and stay there for the rest of an 80 us window. The long case starts ota by `.ic` at 0 V and at
vdd when pd falls. With inp 10 mV above inn and ota from vdd, the wake-up at ss_cold fails the
50 us row. The start-up rows with pd high hold pd high through the supply ramp and
release it 1 us after it.

<!-- generated by doc/datasheet.tcl: power_down -->
| parameter | unit | limit | minimum | typical (tt) | maximum | worst at | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Supply current in power-down | uA | at most 5 | 0.0004515 | 0.009745 | 0.05125 | ss_hot_lowr pd=1 | gain_stage extracted, other cells schematic | met |
| Supply current in power-down, gsel low | uA | at most 5 | 0.3143 | 0.5532 | 0.9591 | ff_cold pd=1 | gain_stage extracted, other cells schematic | met |
| Wake-up time after 20 us of power-down | us | at most 5 | 0.534 | 0.7304 | 0.9939 | ss_cold | gain_stage extracted, other cells schematic | met |
| Wake-up time with ota at either end of its range | us | at most 50 | 13.38 | 23.7 | 41.58 | ss_cold wake_case=2 | gain_stage extracted, other cells schematic | met |
| Bias 20 us after pd falls, over its DC value |  | 0.95 to 1.05 | 0.9998 | 1 | 1 | ss_cold | gain_stage extracted, other cells schematic | met |
| Offset-loop phase margin, wake-up boost on | degrees | at least 60 | 79.17 | 80.23 | 82.66 | ff_cold boost=1 | gain_stage extracted, other cells schematic | met |
| Bias after a supply ramp with pd high, over its DC value |  | 0.95 to 1.05 | 0.999 | 1.001 | 1.006 | ff_cold pd_hold=1e-06 tramp=0.001 | bias_cgm schematic | met |
| Bias current after a supply ramp with pd high | uA | at least 1 | 18.15 | 26.26 | 39.75 | ss_cold pd_hold=1e-06 tramp=1e-06 | bias_cgm schematic | met |
| Start-up leg current after a supply ramp with pd high | % | at most 1 | 0.005265 | 0.3209 | 0.4472 | ff_cold pd_hold=1e-06 tramp=0.001 | bias_cgm schematic | met |
<!-- end power_down -->

The wake bench also prints the outputs' level at the end of the power-down, the step of the
held integrator node over it, and the settling of the output difference after the bench changes
gsel once, 80 us after pd falls, all in its short case starting at gsel high:

<!-- generated by doc/datasheet.tcl: wake -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
| --- | --- | --- | --- | --- | --- | --- |
| both outputs at the end of power-down | V | -1.826e-05 | 1.957e-05 | 5.222e-05 | 2.096e-05 | 6.119e-05 |
| step of the held integrator node over 20 us of power-down | mV | 0.0307 | -0.0162 | 0.0683 | -0.0176 | 0.1532 |
| output difference within 5 mV after a change of gsel | us | 6.025 | 8.863 | 7.255 | 4.821 | 4.093 |
<!-- end wake -->

### Every row at every corner

A blank cell is a corner at which the row is not specified.

<!-- generated by doc/datasheet.tcl: corners -->
| parameter | unit | limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Differential gain at 10 MHz | dB | 12.5 to 15.5 | 14.25 | 13.47 | 13.71 | 14.59 | 13.38 |
| -3 dB bandwidth | GHz | at least 1.2 | 2.172 | 1.891 | 1.715 | 2.926 | 2.364 |
| Group-delay variation, 0.1 to 1 GHz | % | at most 10 | 2.165 | 1.684 | 1.383 | 4.66 | 6.28 |
| THD at 400 mVppd, 250 MHz | dBc | at most -40 | -47.46 | -46.45 | -51.32 | -50.17 | -51.48 |
| Output swing of the THD test | mV | 392 to 408 | 399.8 | 400 | 399.7 | 400 | 400 |
| PAM4 RLM at tt |  | at least 0.95 | 0.9647 |  |  |  |  |
| PAM4 RLM |  | at least 0.92 | 0.9647 | 0.9822 | 0.9907 | 0.9936 | 0.9868 |
| PAM4 outer-level spread | mV | 392 to 408 | 400.1 | 400 | 400 | 400.1 | 399.9 |
| Output offset, mean ± 3 sigma of 30 samples | mV | -20 to 20 | -4.312 to 2.678 |  |  |  |  |
| Supply power at 1.8 V | mW | at most 30 | 13.49 |  |  |  |  |
| High-pass corner | kHz | at most 1000 | 34.84 | 25.03 | 26.13 | 48.88 | 41.48 |
| Offset-loop phase margin | deg | at least 60 | 84.42 | 86.02 | 84.93 | 83.77 | 83.78 |
| Bias after a supply ramp, over its DC value, tramp=1e-06 |  | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| Bias after a supply ramp, over its DC value, tramp=0.001 |  | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| Bias current after a supply ramp, tramp=1e-06 | uA | at least 1 | 26.26 | 18.15 | 25.88 | 27.04 | 39.74 |
| Bias current after a supply ramp, tramp=0.001 | uA | at least 1 | 26.26 | 18.15 | 25.88 | 27.04 | 39.74 |
| Start-up leg current after a supply ramp, tramp=1e-06 | % | at most 1 | 1.203e-05 | 0.07963 | 1.59e-05 | 1.471e-05 | 5.274e-06 |
| Start-up leg current after a supply ramp, tramp=0.001 | % | at most 1 | 1.465e-06 | 1.601e-06 | 1.249e-05 | 7.514e-07 | 7.943e-06 |
| Model bandwidth against the transistors | % | at most 10 | 0.255 | 0.1406 | 0.08911 | 0.7318 | 0.2036 |
| Input-referred noise, 1 MHz to 1.2 GHz | uVrms | at most 300 | 161.4 | 148.1 | 196.4 | 133.2 | 180.6 |
| -3 dB bandwidth, stretch | GHz | at least 1.5 | 2.172 | 1.891 | 1.715 | 2.926 | 2.364 |
| Stage-1 tail Vds over Vdsat | V | at least 0.05 | 0.258 | 0.2676 | 0.2378 | 0.283 | 0.1853 |
| Stage-2 tail Vds over Vdsat | V | at least 0.05 | 0.4472 | 0.3831 | 0.2298 | 0.6693 | 0.1205 |
| Buffer sink Vds over Vdsat at DC | V | at least 0.2 | 0.6186 | 0.5391 | 0.3692 | 0.8591 | 0.2421 |
| OTA input ceiling over the sensed output | V | at least 0.05 | 0.2902 | 0.06592 | 0.3706 | 0.2195 | 0.426 |
| Bias core Vds over Vdsat, least device | V | at least 0.1 | 0.1845 | 0.111 | 0.1832 | 0.1493 | 0.1136 |
| Differential gain at 10 MHz, gsel low | dB | 6.5 to 9.5 | 7.882 | 7.215 | 7.359 | 8.265 | 7.193 |
| -3 dB bandwidth, gsel low | GHz | at least 1.2 | 2.045 | 1.783 | 1.685 | 2.669 | 2.473 |
| Group-delay variation, 0.1 to 1 GHz, gsel low | % | at most 10 | 6.747 | 7.971 | 6.788 | 4.051 | 7.507 |
| High-pass corner, gsel low | kHz | at most 1000 | 25.29 | 18.25 | 19.04 | 35.67 | 30.78 |
| THD at 400 mVppd, 250 MHz, gsel low | dBc | at most -40 | -48.39 | -47.89 | -52.23 | -51.15 | -52.36 |
| Output swing of the THD test, gsel low | mVppd | 392 to 408 | 399.9 | 400 | 399.7 | 400.1 | 400 |
| PAM4 RLM at tt, gsel low |  | at least 0.95 | 0.9615 |  |  |  |  |
| PAM4 RLM, gsel low |  | at least 0.92 | 0.9615 | 0.9861 |  |  |  |
| PAM4 outer-level spread, gsel low | mVppd | 392 to 408 | 400.4 | 399.8 |  |  |  |
| Output offset, mean ± 3 sigma of 30 samples, gsel low | mV | -20 to 20 | -4.291 to 2.658 |  |  |  |  |
| Offset-loop phase margin, gsel low | degrees | at least 60 | 86.27 | 87.52 | 86.61 | 85.79 | 85.73 |
| Model bandwidth against the transistors, gsel low | % | at most 10 | 0.3158 | 0.2376 | 0.3145 | 0.3143 | 0.3298 |
| Supply current in power-down, pd=1 | uA | at most 5 | 0.009745 | 0.0004515 | 0.05124 | 0.003304 | 0.05125 |
| Supply current in power-down, gsel low, pd=1 | uA | at most 5 | 0.5532 | 0.3143 | 0.3543 | 0.9591 | 0.3543 |
| Wake-up time after 20 us of power-down | us | at most 5 | 0.7304 | 0.9939 | 0.9123 | 0.534 | 0.7299 |
| Wake-up time with ota at either end of its range, wake_case=1 | us | at most 50 | 21.17 | 21.15 | 27.09 | 16.23 | 15.5 |
| Wake-up time with ota at either end of its range, wake_case=2 | us | at most 50 | 23.7 | 41.58 | 24.32 | 21.17 | 13.38 |
| Bias 20 us after pd falls, over its DC value |  | 0.95 to 1.05 | 1 | 0.9998 | 1 | 1 | 1 |
| Offset-loop phase margin, wake-up boost on, boost=1 | degrees | at least 60 | 80.23 | 82.66 | 81.12 | 79.17 | 79.42 |
| Bias after a supply ramp with pd high, over its DC value, pd_hold=1e-06 tramp=1e-06 |  | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| Bias after a supply ramp with pd high, over its DC value, pd_hold=1e-06 tramp=0.001 |  | 0.95 to 1.05 | 1.001 | 1 | 0.999 | 1.006 | 1 |
| Bias current after a supply ramp with pd high, pd_hold=1e-06 tramp=1e-06 | uA | at least 1 | 26.26 | 18.15 | 25.88 | 27.04 | 39.74 |
| Bias current after a supply ramp with pd high, pd_hold=1e-06 tramp=0.001 | uA | at least 1 | 26.29 | 18.15 | 25.85 | 27.19 | 39.75 |
| Start-up leg current after a supply ramp with pd high, pd_hold=1e-06 tramp=1e-06 | % | at most 1 | 0.0118 | 0.005265 | 0.00687 | 0.09619 | 0.0399 |
| Start-up leg current after a supply ramp with pd high, pd_hold=1e-06 tramp=0.001 | % | at most 1 | 0.3209 | 0.1868 | 0.1998 | 0.4472 | 0.1316 |
<!-- end corners -->

## Curves

Each curve's title names the run that made it and the netlists that it simulated.

![Gain and group delay at the five corners with gsel high](ds_ac.png)

![Gain and group delay at the five corners with gsel low](ds_ac_low.png)

![PAM4 output eye at the corner with the least RLM](ds_pam4.png)

![Output offset of 30 mismatch samples at tt](ds_offset.png)

![Bias current after a 1 us supply ramp](ds_startup.png)

![Offset-loop gain and phase at the five corners](ds_loop.png)

![Output difference at wake-up, after 20 us of power-down and from ota at vdd](ds_wake.png)

### Layout

The gain stage is the one drawn cell, from `layout/gain_stage.tcl`. Its input pair (M1 to
M4) is placed as a common-centroid row A B B A with a dummy at each end, and each tail has a
dummy finger at either end. The pair's gate fingers are contacted at both ends. The
degeneration's two branches, their switches and the high setting's MIMs are mirrored about the
cell's centre line, and so are the compensation units and MOS capacitors. The cell covers
4121 um² (gain_stage.area_um2 from `signoff run signoff/gain_stage.toml --release`, which
ended in `SIGNOFF PASS` with no DRC error and an LVS match). The bias, buffer and offset-loop cells are not drawn.

![Gain stage layout](gain_stage_layout.png)

### THD against output swing

This curve comes from the real-number model with `make linearity`, because a transistor-level
sweep is too long for the sign-off run. `doc/long_records.md` gives the sweep at every corner
and compares it with the transistors' THD at 400 mVppd and 250 MHz.

![THD against output swing at tt, from the model](ds_linearity.png)

## Coils

The four shunt-peaking coils are placed outside the drawn core, one from each stage load
node to vdd. In simulation each is the lumped `coil` model of `spice/coil.spice`, an
inductor in series with the resistor that gives Q = 5 at 1.5 GHz (R = 2π · 1.5 GHz · L / 5).
The model has no capacitance of its own, and Magic extracts no inductance. The table is
generated from the ac deck at tt of the run named under Electrical characteristics, which takes
the values `l_stage1` and `l_stage2` from `spice/coil.spice`.

<!-- generated by doc/datasheet.tcl: coils -->
| instance | node | to | inductance | series R | stage |
| --- | --- | --- | --- | --- | --- |
| xl1p | l1p | vdd | 7.5 nH | 14.1 ohm | 1 |
| xl1n | l1n | vdd | 7.5 nH | 14.1 ohm | 1 |
| xl2p | l2p | vdd | 4.55 nH | 8.58 ohm | 2 |
| xl2n | l2n | vdd | 4.55 nH | 8.58 ohm | 2 |
<!-- end coils -->

The simulation assumed these wire loads between the cells, to vss on every net named:

| route | nets | capacitance on each net |
|---|---|---|
| stage 1 to stage 2, stage 2 to the buffer | o1p, o1n, o2p, o2n | 10 fF |
| core to the coils | l1p, l1n, l2p, l2n | 20 fF |
| buffer to the output pins | outp, outn | 15 fF |
| offset loop lines | ctl_o, ctl_i | 5 fF |

The route to a coil and the coil's own capacitance both add to the stage's load node, and the
simulation has only the 20 fF wire load there, so the two together should stay near that.
The p and n coils of a stage must be alike, because the simulation gives both sides the same
coil and the same load. The simulation also puts an estimate of the poly gate resistance in
series with every gate that the routes reach, `r_pair` at each gain pair's gates, `r_follower`
at the buffer's and `r_aux` at the aux pair's. Their values are in `spice/coil.spice` and
their derivations in `doc/crossings.md`.

The peaking ratio is m = R²C/L, so m moves inversely with the coil value. The specification
takes m = 3.1, the ratio of maximally flat delay, but the coils sit above it, at m = 3.8 on
stage 1 and 4.2 on stage 2 at tt, as the comment in `spice/oveline_core.spice` gives it from
the drawn stages at gsel high. They were fitted for the flattest delay over the five corners
and both gain settings on the extracted stages, not at tt alone. With the coils at m = 3.1 (8.4 and
5.1 nH), the ac bench on the extracted gain stages, with the other cells from their
schematics, left 9.7% of group-delay variation at ff_cold, where low R lowers m, against the
10% limit (the coil fit of entry 22 of `doc/design_review.rst`). Rows gd_var and gd_var_low give
what the coils hold at each corner in the run named above. What the tolerance of the coil value does
follows from those runs:

- A coil above its value lowers m toward the fit that gave 9.7% at ff_cold. No run has placed
  the coils between their values and that fit, so a coil's upper tolerance should be checked
  with the ac bench at every corner.
- We have not simulated coils below their values. The nearest record is entry 22 of
  `doc/design_review.rst`, where coils near m = 5.2 on the schematic gave 10.8% at
  ff_cold_highr once extraction had added about 60 fF to each node. A coil below its value
  should be checked with the ac bench at every corner.
- Extra capacitance on a load node raises m in the same way as a smaller coil.

## Model

A timed real-number SystemVerilog model of the amplifier serves the lane's simulations and
the records too long for the sign-off run. It is the module `oveline` in `model/oveline.sv`,
with real ports `inp`, `inn`, `outp` and `outn` and the logic inputs `gsel` and `pd`, and it steps on a
fixed grid of `STEP_PS` (1 ps by default).

| port | type | description |
|---|---|---|
| inp, inn | input real | differential input, V |
| outp, outn | output real | outputs, V |
| gsel | input logic | 1 for the high setting, 0 for the low setting |
| pd | input logic | 1 to power down |

The model holds one parameter set for each gain setting. The plusarg `+oveline_params=FILE`
gives the high setting's and `+oveline_params_low=FILE` the low setting's. `model/corners/`
has both for each corner, `CORNER.par` and `CORNER_low.par`. A run needs the file of every
setting that gsel takes. The model stops with an error when gsel is X or Z, or selects a
setting whose file was not given. A change of gsel swaps the parameter set at the next step
and keeps the state of the filters and of the offset loop, so the output moves to the new gain
through the new poles. While pd is 1 both outputs sit at vpd_v and the offset loop's
correction is held. After pd falls the outputs stay at vpd_v for wake_s and then return to the
amplified input on the held correction, with no transient of their own. The model stops with
an error when pd is X or Z. The files are generated by the model bench (`model/fit.tcl`), which
fits `CORNER.par` in the run of row model_bw and `CORNER_low.par` in the run of row
model_bw_low (folder `CORNER_gsel_0`), and `make model-parameters` copies them from the last
whole sign-off run.

```
iverilog -g2012 -o lane.vvp model/oveline.sv lane_bench.sv
vvp -n lane.vvp +oveline_params=model/corners/tt.par +oveline_params_low=model/corners/tt_low.par

verilator --binary --timing -j 2 --top-module lane_bench -Mdir lane model/oveline.sv lane_bench.sv
lane/Vlane_bench +oveline_params=model/corners/tt.par +oveline_params_low=model/corners/tt_low.par
```

The model runs under Icarus Verilog 13 and Verilator 5. `make test` compiles the model's
self-checking bench (`model/oveline_check.sv`) with both and runs the same checks in each,
including a change of gsel and a power-down with its wake-up. Its tone bench, the model bench and the long records run under
Icarus only. Icarus 12 cannot compile the model.

| signal | equation |
|---|---|
| input | vd = inp - inn + vos_v |
| stage 1 | x1 = H1(s) (a1 vd + ga c) |
| stage 2 | x2 = H2(s) lim_v tanh(a2 x1 / lim_v) |
| buffer | y = ab x2 / (1 + s/wb) |
| offset loop | (1 + s/wi) c = ai y |
| outputs | outp = vcm_out_v + y/2, outn = vcm_out_v - y/2 |

Here Hk(s) = (1 + s/wzk)/(1 + s/(qk wpk) + s²/wpk²), each w is 2π times the file's
frequency, and c is the offset loop's correction at stage 1's loads. Every section is
discretised with the trapezoidal rule.

| parameter | meaning |
|---|---|
| vos_v | input-referred offset, V (0 in the corner files) |
| a1, fz1_hz, fp1_hz, q1 | stage 1 gain, zero, pole pair and its Q |
| a2, fz2_hz, fp2_hz, q2 | stage 2 gain, zero, pole pair and its Q |
| lim_v | output limit of the tanh at stage 2's output, differential, V |
| ab, fb_hz | buffer gain and pole |
| ga | stage 1's differential output per volt of ctl |
| ai, fi_hz | integrator DC gain and pole |
| vcm_out_v | output common mode, V |
| vpd_v | both outputs' level in power-down, V |
| wake_s | wake-up time after 20 us of power-down, s |

The model bench fits each corner's file from block runs at that corner, in the gain setting of
the row that it runs for:

- stage 1 from the 100 ohm source, loaded by stage 2 with its coils, the buffer and the aux
  pair. Stage 2's input capacitance follows its gain, so its own load is kept.
- stage 2 driven at stage 1's output common mode, loaded by the buffer.
- the buffer driven at stage 2's output common mode, loaded by 150 fF, the pin wiring and
  the integrator's inputs.
- the offset loop opened at the sensed output, with the integrator and the aux pair on
  stage 1's loads.
- the forward path swept at DC, which gives the tanh limit.
- the whole amplifier's wake bench (its short case), which gives vpd_v and wake_s.

Each section is fitted to its complex response from 10 MHz to 1.3 times the blocks' -3 dB
frequency, with an excess delay beside it that the model leaves out. Because stage 1's fit
includes the source, the model's input voltage stands for the open-circuit voltage of the
100 ohm source. The bench then runs the model in Icarus, runs the whole amplifier's ac bench
on the transistors in the same setting, and prints the two bandwidths, gains and compression
points. The agreement rows are model_bw at gsel high and model_bw_low at gsel low, each at most
10%.

The model has no noise, no supply or temperature dependence within one file and no
common-mode path. Its only distortion is the tanh, so it gives odd harmonics only.

<!-- generated by doc/datasheet.tcl: model -->
The model bench runs `tclsh model/fit.tcl` at each corner, at gsel high and low.

With gsel high:

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
| --- | --- | --- | --- | --- | --- | --- |
| gain, model | dB | 14.26 | 13.48 | 13.72 | 14.61 | 13.39 |
| gain, transistors | dB | 14.25 | 13.47 | 13.71 | 14.6 | 13.38 |
| -3 dB bandwidth, model | GHz | 2.178 | 1.893 | 1.716 | 2.947 | 2.368 |
| -3 dB bandwidth, transistors | GHz | 2.172 | 1.891 | 1.715 | 2.926 | 2.364 |
| -3 dB bandwidth, product of the block runs | GHz | 2.168 | 1.887 | 1.712 | 2.919 | 2.359 |
| input 1 dB compression at 100 MHz, model | mV | 131.7 | 106.4 | 150.1 | 116.7 | 154.8 |
| input 1 dB compression, transistors, forward path at DC | mV | 132.8 | 107.4 | 151.2 | 118.2 | 156.3 |
| bandwidth error, model against transistors | % | 0.255 | 0.1406 | 0.08911 | 0.7318 | 0.2036 |
| model_wake_us |  | 0.7304 | 0.9939 | 0.9123 | 0.534 | 0.7299 |

With gsel low:

| figure | unit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowr |
| --- | --- | --- | --- | --- | --- | --- |
| gain, model | dB | 7.896 | 7.226 | 7.372 | 8.28 | 7.207 |
| gain, transistors | dB | 7.882 | 7.215 | 7.359 | 8.265 | 7.193 |
| -3 dB bandwidth, model | GHz | 2.038 | 1.779 | 1.68 | 2.661 | 2.464 |
| -3 dB bandwidth, transistors | GHz | 2.045 | 1.783 | 1.685 | 2.669 | 2.473 |
| -3 dB bandwidth, product of the block runs | GHz | 2.039 | 1.78 | 1.682 | 2.66 | 2.467 |
| input 1 dB compression at 100 MHz, model | mV | 285.6 | 228.5 | 323 | 251.4 | 324.6 |
| input 1 dB compression, transistors, forward path at DC | mV | 289.9 | 231.4 | 327.3 | 257.3 | 329.4 |
| bandwidth error, model against transistors | % | 0.3158 | 0.2376 | 0.3145 | 0.3143 | 0.3298 |
| model_wake_us |  | 0.6729 | 0.9563 | 0.87 | 0.5184 | 0.6912 |
<!-- end model -->

## Regenerating this datasheet

`make datasheet` draws the curves with `plots/ds_*.gp` and rewrites the tables between the
marker comments with `doc/datasheet.tcl`, both from the run in `build/signoff/oveline`. After
the release run (`signoff run signoff/oveline.toml --release`) it gives the released figures.
The rest of this file is written by hand.

`tclsh doc/datasheet.tcl --sim FOLDER` fills the tables from a folder of `signoff sim` while
designing. A row that the folder did not run, or ran under `--at` in the other gain setting
only, reads "not run", and the run line says that the tables are not a sign-off. Such tables
are never committed.
