# Design failures

Each failure met while building the first cut, with its cause and the fix. Figures are from
the schematic at tt unless a corner is named. Figures after a fix come from
`signoff sim signoff/oveline.toml BENCH --corner tt` on the committed schematic (bench ac
for delay, thd for THD and the bleed, pam4 for the spread). Figures before a fix come from
the ngspice runs of the earlier cut, made in scratch folders that are not kept.

## Follower input peaked stage 2, so every coil made the delay worse

- **Seen:** with nfet_01v8_lvt followers at W = 40, L = 0.5 the stage-2 delay rose from
  41 ps at 100 MHz to 55 ps at 1 GHz before any coil was fitted. Every coil value tried
  then raised the group-delay variation (3.1% without coils, 9.7% with 9 nH on both stages).
- **Cause:** the follower's Cgs, driven from the 600 ohm stage output and loaded by 150 fF,
  gives an inductive output and a negative input resistance, which peaks the stage-2 node.
- **Fix:** followers at W = 28, L = 0.35 (still above minimum length). Cgs falls by half and
  the coils then flatten the delay as the peaking equations predict.
- **Superseded:** the followers are now 84/0.25 um in a deep n-well, see "Follower Vgs too
  high for the new output common mode" below.

## PMOS bleed in triode at stage 2's positive peak

- **Seen:** with the plan's bleed of 0.3 mA a side, THD was -45.3 dBc at tt and stage 2
  alone gave -45.4 dBc. Removing stage 2's bleed in a scratch run gave -52.8 dBc.
- **Cause:** the bleed's Vdsat is about 0.25 V at tt, because vbp fixes its overdrive. The
  stage-2 DC drop was 0.35 V and the positive peak takes 0.12 V of it, so the bleed left
  saturation on every positive peak.
- **Fix (partial):** bleed cut to 0.2 mA (8 units). THD is now -50.3 dBc at tt and the bleed
  keeps 31 mV at the peak. At ss_cold and ss_hot it still dips 16 mV and 8 mV below its
  Vdsat; row bleed_peak keeps that visible and is open.
- **Superseded:** the bleed was removed once the stages were degenerated, and row bleed_peak
  went with it (entry 19 of `doc/design_review.rst`).

## vref line coupled stage 1 back onto itself

- **Seen:** group-delay variation of 12.7% at tt with the offset cells in place. Stage 1's
  delay was 55 ps at 30 MHz and 33 ps at 400 MHz, and fixing ctl with an ideal source did
  not change it.
- **Cause:** the aux pair's vref device has its drain on stage 1's output and its gate on
  vref, which the bias drives from a high-impedance mirror. Stage 1 moved vref through Cgd
  and vref moved stage 1 back through gm, a doublet near 100 MHz.
- **Fix:** a 2 pF cap_mim_m3_1 from vref to vss inside offset_aux. Variation fell to 1.2%.

## PAM4 drive iteration sampled outside the eye

- **Seen:** the deck's outer-level spread was 399.8 mV while the RLM script read 404.5 mV.
- **Cause:** the deck sampled from one UI after each symbol start, past the eye centre.
- **Fix:** the deck now picks the sampling phase inside the UI by the widest smallest eye,
  as the RLM script does. Both now read 399.8 mV.

## Offset loop stand-in had the wrong sign

- **Seen:** the first scratch loop of the offset cells was positive feedback.
- **Cause:** the amplifier stand-in inverted from the aux drains to the sense inputs. With
  the aux pulling current from o1p when ctl rises, the real path from dp, dn to the output
  is non-inverting in that sense, and the loop closes negative.
- **Fix:** stand-in sign corrected. The loop bench on the whole core now shows 85 degrees.

## OTA could not reach vref at ss_hot

- **Seen:** in the offset cells' first cut, 28 mV of offset stayed uncorrected at ss_hot.
- **Cause:** the output common mode falls to about 0.3 V there, which left the pfet_01v8_lvt
  pair's drains too low for ctl to rise to vref.
- **Fix:** each sense line has a 565 kohm pull-up to vdd beside its 186 kohm series resistor,
  which lifts the OTA inputs by a quarter of the distance to vdd.
- **Superseded:** the pull-up now lifts the inputs by a fifth and the OTA drives ctl through a
  level-shifting follower, see "OTA input ceiling below the output common mode" below.

## First cut stopped working at ss_hot_lowr

- **Seen:** at ss, 100 C, 1.62 V with low R the gain was 5.8 dB, both tails and the buffer
  sink were in triode and the loop never crossed unity (crossings run of the first cut).
- **Cause:** the square-law constant-gm core gave 45.2 uA there, 1.8 times tt, and every
  I x R drop grew with it. The fixed bleed could not follow.
- **Fix:** degenerated split-tail stages at V_R = 0.35 V, the bias core moved to the pair's
  inversion level (current 1.5 times tt there), wider sinks and a deep n-well follower. The
  stage-2 tail keeps 0.124 V and the sink 0.242 V at ss_hot_lowr
  (`signoff sim signoff/oveline.toml ac --corner ss_hot_lowr`).

## Gain spread with the pair at L = 0.15 um

- **Seen:** with degeneration near T = 0.7 and the pair at L = 0.15 um, the gain ran from
  11.7 dB (ff, 100 C, 1.62 V) to 14.5 dB (ff_cold), 2.8 dB over the corners and crossings.
- **Cause:** the short pair's output conductance moved with process (0.77 mS at tt against
  1.33 mS at ff_cold a side), and the load saw RL in parallel with it.
- **Fix:** pair at L = 0.18 um, which gave a 1.6 dB spread at the same sizes.
- Figures from scratch ngspice runs of a sized copy of the core, not kept.

## Gain rose at cold with the square-law core

- **Seen:** with the pair near gm/Id = 13 (moderate inversion) the gain still rose about
  1.1 dB from tt to ff_cold, and ss_hot_lowr left the stage-2 tail 28 mV in triode.
- **Cause:** the core's unit (4/2 um at 25 uA) sat in strong inversion and the pair did not,
  so the pair's gm/Id rose at cold while the core's current followed the square law.
- **Fix:** core unit 16/2 um (M2 64/2 um) with Rb shortened to L = 11.2 um for 25 uA. The gain
  spread over the corners and crossings fell to 0.9 dB, and the current at ss_hot_lowr fell
  from 1.8 to 1.5 times tt.
- Figures from scratch ngspice runs of a sized copy of the core, not kept.

## Bias core cascode in triode at ss_hot_lowr

- **Seen:** the review of the sizing showed that the core's margin rests on its pfet mirror.
  On the cell the cascode MC2 had -65 mV over its Vdsat at ss_hot_lowr (row core_headroom).
- **Cause:** the pfet diode needs about 1.03 V at 1.62 V and 100 C, which pulls pg down to
  0.59 V, while the cascode bias vc stayed at 1.32 V.
- **Fix:** core pfet copies 40/4 um and the vc diode 3.25/4 um. Every core device now keeps
  at least 0.11 V (`signoff sim signoff/oveline.toml ac` at the five corners, and the
  crossings configuration at its two).

## Follower Vgs too high for the new output common mode

- **Seen:** with the first cut's 28/0.35 um follower in a deep n-well, Vgs was 0.89 V at tt
  and 1.04 V at ss_hot_lowr, and the OTA could not balance with the output near 0.27 V at
  ss_hot.
- **Cause:** 52 uA/um in the follower.
- **Fix:** 84/0.25 um, Vgs 0.73 V at tt and 0.785 V at ss_hot_lowr. The coils are refitted
  to the larger stage-2 node.
- **Superseded:** the coils were refitted again on the extracted stages (entry 22 of
  `doc/design_review.rst`, values in `spice/coil.spice`).
- Figures before the fix from scratch ngspice runs, not kept.

## OTA input ceiling below the output common mode

- **Seen:** once the gain stages were degenerated, the output common mode rose to 0.72 V at
  tt, 0.61 V at ss_cold and 0.94 V at ff_cold, and ota_margin_v fell to -0.04 V at tt,
  -0.18 V at ss_cold, -0.10 V at ff_cold and -0.015 V at ss_hot_lowr. At ss_hot_lowr the pair
  also sat at the other end of its range. Its ctl-side drain was at Vdsat, the loop gain at
  low frequency was 6 dB and ctl stayed 46 mV above vref.
- **Cause:** the pair drains sat at ctl, which must settle at vref (0.9 to 1.06 V), so the
  tail node had a floor near 1.15 V. The pull-up that lifted the inputs above that floor
  pushed them into the ceiling of a tail mirrored from vbp, whose Vdsat is 0.25 to 0.41 V.
  With the output common mode spread from 0.38 to 1.0 V, no sense divider fitted both ends.
- **Fix:** the OTA output now drives ctl through an LVT source follower, which holds the pair
  drains 0.27 to 0.67 V below ctl. The tail is one pfet on the cell's own weak-inversion bias
  (Vdsat 40 to 70 mV), the pull-up is weakened from a quarter to a fifth, and the mirror is two
  3 / 20 um devices in series a side. A 0.5 pF capacitor holds ctl at AC ground, because the
  follower alone let stage 1 couple into ctl through the aux pair and raised the group-delay
  variation at ff_cold from 8.0% to 10.6%. ota_margin_v is now 0.063 V at ss_cold and 0.18 to
  0.48 V at the other corners and crossings. The loop gain at 10 Hz (loop_dc_db) is 41.0 dB at
  ss_cold, 45.2 to 45.9 dB at the other corners and 42.5 and 45.0 dB at the crossings, with 84
  to 86 degrees of phase margin.
- Figures before the fix from `signoff sim signoff/oveline.toml ac loop` on the previous
  schematic, and from a scratch operating-point run at ss_hot_lowr, not kept. Figures after
  it from the same command at the five corners (build/signoff/helper_ota), from
  `signoff sim crossings/crossings.toml ac loop` at ff_cold_highr and ff_hot_lowv
  (build/signoff/helper_ota_x), and for the offset from `signoff sim signoff/oveline.toml
  offset --corner tt --samples 30` (build/signoff/helper_ota_off), which gives a mean of
  -0.42 mV and a sigma of 1.51 mV. The loop gains are those of the loop bench on the tree of the
  release run with the gain stages extracted, `signoff sim signoff/oveline.toml loop` at the
  five corners and `signoff sim crossings/crossings.toml loop` at the two crossings.

## Model fit: stage 1's block run without the buffer

- **Seen:** the product of the three block responses gave a -3 dB frequency of 2.52 GHz at tt,
  against 2.36 GHz for the whole amplifier on the same netlists.
- **Cause:** stage 1's load is stage 2's input capacitance, which holds Cgd times stage 2's
  gain. In the first block run stage 2 drove only its coils, so its gain at high frequency and
  with it stage 1's load were those of an unloaded stage.
- **Fix:** stage 1's block run carries stage 2 with its coils and the buffer with its pin
  loads. The product then gives 2.357 GHz against 2.359 GHz at tt, and within 0.1% at the
  other four corners.
- Figures from `tclsh model/fit.tcl` run by hand in a scratch folder with signoff's tt header,
  not kept. Figures after it from `signoff sim signoff/oveline.toml model` at the five
  corners (build/signoff/main_model).

## Model fit: low-order rational fits of stage 1

- **Seen:** a linear fit (Sanathanan-Koerner iteration) of one zero over a pole pair to the
  complex response of stage 1 gave a right-half-plane zero, and the same fit on |H|² gave no
  real pole pair. At ff_cold the first fit that did converge put a zero at 0.97 GHz beside a
  pole at 1.03 GHz.
- **Cause:** stage 1's response has a shoulder near 4 GHz, where stage 2's input admittance
  turns resistive, and parasitic poles beyond 10 GHz that add phase long before they take
  magnitude. One zero over two poles cannot follow both, and a linear fit trades the excess
  phase for a zero on the wrong side.
- **Fix:** each section is fitted to its complex response with an excess delay beside it
  (not part of the model), by a simplex search on the logarithms of the zero, the pole
  frequency and Q, from four starting points, with Q held at 0.3 or above so that both poles
  of a real pair stay within a factor of 9. The largest magnitude error in the fit band is
  2.2% at tt, and the model's bandwidth is within 0.7% of the transistors' at every corner.
  The ff_cold fit still keeps the doublet near 1 GHz, whose tail is under 0.3% of a step
  after one PAM4 symbol.
- Figures from scratch runs of measure/modelfit.tcl on the block runs above, not kept.

## ac bench: rl_ohm missing from the sign-off run

- **Seen:** the line `echo "rl_ohm = $&rl"` printed in a plain ngspice run, but was missing
  from the deck that signoff wrote (run.sp), so RL never reached the report.
- **Cause:** not found. signoff drops that one line when it writes the deck; the other echo
  lines, which print variables named as their figures, pass.
- **Fix:** the bench copies rl into a vector named rl_ohm and echoes that. It now prints
  rl_ohm = 340.76 at tt in `signoff sim signoff/oveline.toml ac --corner tt`
  (build/signoff/main_ac).

## Gain step: the switch's off capacitance

- **Seen:** with the first sizing (one 240/0.15 um switch in the switched branch and a plain
  fixed branch) the low setting's delay variation was 52% at tt on the schematic cells.
- **Cause:** the off switch holds 117 to 165 fF a side of overlap and junction behind RL/3
  on each source, where 30 fF had been assumed. A 60 um switch still gave 26%.
- **Fix:** a matched, always-on switch in the fixed branch, so the settings differ by exactly
  a factor of two in Rs whatever Ron is, and both switches at 110/0.15 um. The larger part of
  the delay problem is the next entry.
- Figures from scratch runs of `signoff sim signoff/oveline.toml ac --schematic` at tt with
  sized copies of the stage netlist, not kept.

## Gain step: the delay falls with the doubled degeneration

- **Seen:** even with a 2 um switch the low setting's delay variation was 22% at tt, and on
  the signed-off stage's extraction with the new devices added it was 65 to 89% over the five
  corners (delay at 100 MHz 51 ps at tt, against 119 ps at gsel high).
- **Cause:** each source carries 0.6 to 0.76 pF (tail junction and overlap, the pair's Cgs
  and source junction, the extracted wiring over the tails), so the degenerated
  transconductance has a zero at 1/(Rs/2 Cs) and a pole (1 + T) higher. Doubling Rs halves the
  zero, to about 2 GHz, and doubles T.
- **Tried first:** a switched MIM on each output (the low setting's bandwidth fell to 1.28 GHz
  at ss_hot and 4.5 to 15.8% of variation remained), and one load unit with a switched MIM
  (74 fF: 1.0% at ss_cold but 27% at ss_hot_lowr). The MIM follows the cap corner, which is low
  at ss_hot_lowr while the sources' junctions are at their high corner (MIM 0.87 of tt,
  sources 1.11).
- **Fix:** one load unit in series with an nfet MOS capacitor on each output, its channel on
  the buffered gsel: inverted in the low setting (about 97 fF), cut off in the high setting
  (about 23 fF behind the unit). It tracks the oxide rather than the MIM corner. On the drawn
  stage the low setting's delay variation is 4.1 to 8.0% over the five corners.
- Figures before the fix from scratch runs of `signoff sim signoff/oveline.toml ac
  --schematic` with the signed-off stage's extraction and the new devices added as
  devices, not kept; after it from the sign-off run named in README.

## Gain step: stage bandwidth on the amplifier's own load

- **Seen:** once the stage bench carried stage 2 through its gate resistance, the aux pair's
  drains, the wire loads and the buffer, the drawn stage gave 1.87 GHz at ss_hot and
  1.99 GHz at ss_cold in the high setting, against row stage_bw's 2.0 GHz.
- **Cause:** extraction took about 19% against the schematic, and the compensation's
  residual and the gate-resistance estimates took more.
- **Tried first:** a 10.5 nH stage-1 coil (stage_bw 2.01 GHz, but the low setting's delay
  variation at ss_hot_lowr rose to 12.8%), and a compensation of two units with half the
  capacitor (half the residual, but 17 to 33% of delay variation in the low setting).
- **Fix:** a 12 x 12 um MIM across each outer half of the switched branch, about 0.3 pF on
  each source while the switch is on. stage_bw is now at least 2.16 GHz, and the whole
  amplifier's bandwidth at ss_hot went from 1.52 back to 1.73 GHz.
- Figures from `signoff sim signoff/gain_stage.toml stage` and `signoff sim
  signoff/oveline.toml ac` at the five corners on drawn and extracted variants of the
  stage, not kept.

## Layout script: a width given as an integer

- **Seen:** a variant of the stage drawn with the MOS capacitor at 26 um extracted as 24 um,
  and its runs matched the 24 um variant to the last digit.
- **Cause:** Tcl's expr divides integers as integers, so 26 / 4 fingers gave 6 um a finger.
- **Fix:** finger widths are computed with double() in layout/gain_stage.tcl.

## PAM4 bench: a first drive from the small-signal gain

- **Seen:** with the first drive taken from the gain at 100 MHz (to save one transient of the
  drive iteration), the release run's PAM4 transient at ss_hot stopped with "Timestep too
  small" at 69 ns on an internal node of the OTA (drive 0.0415), and the crossing
  ff_hot_lowv stopped the same way on the start-up node st. The earlier drive sequence
  (0.037 at gsel high, 0.074 at gsel low) had run clean at all seven PAM4 corners.
- **Cause:** not found. The stop depends on the exact drive value, which points at the
  integration of the extracted netlist rather than at the circuit.
- **Fix:** the bench keeps its earlier starting drive, whose runs are clean at every corner
  of the sign-off. The time it costs (a third transient in the low setting) is recorded in the
  CI time.

## Power-down: outputs near vdd stopped every transient

- **Seen:** with the first power-down cut, the outputs rose toward vdd in power-down through
  the sense network's pull-ups (about 1 Mohm). Every transient in power-down (the power bench
  at pd = 1 and the wake bench) then stopped with "Timestep too small" within tens of ns,
  at every corner, naming vpd#branch or a device's internal drain.
- **Cause:** the buffer's two pw2dn junctions (p-well on the output, deep n-well on vdd).
  A scratch deck with the junction alone, from a node held by 1 Mohm, stops the same way once
  its reverse bias falls below about 0.4 V, and runs clean with the model's series resistance
  (rs) removed in a copy. No ngspice option tried (gmin, rshunt, method, abstol, chgtol,
  reltol, vntol, itl4, trtol, xmu) helped. The kit's model is not edited.
- **Fix:** in power-down the followers' drains are opened and the outputs pulled to vss, and
  the sense network's pull-ups are cut, so each junction keeps the full supply across it.
  The outputs' level in power-down is then about 0 V, which the datasheet states.

## Power-down: the outputs rose at release at ss_hot

- **Seen:** the long wake case at ss_hot stopped the same way 236 ns after release. The
  outputs climbed from 0 V to 0.75 V in 230 ns while the drains were still open.
- **Cause:** the pull-ups of the sense network return with pdi, before the bias, and lifted
  both outputs (0.8 uA a side into 150 fF) toward vdd while the followers waited for vbn.
- **Fix:** the output pull-downs take the drain gate gd, so they hold the outputs low until the
  drains close.

## Power-down: a keeper on pd lost the operating point at the slow corners

- **Seen:** with a 0.42/20 um nfet keeper from pd to vss (gate on pdn), the operating point
  of the whole amplifier failed at ss_cold, ss_hot and ss_hot_lowr (gmin and source stepping
  both failed) with pd held at 0 V by the bench. Removing any other power-down device alone
  did not help; removing the keeper did.
- **Cause:** not found. The keeper sits with no voltage across it when pd is driven.
- **Fix:** the keeper is removed and pd has no pull. The datasheet says that pd must be
  driven.

## Power-down: the timers ran three times fast

- **Seen:** at ss_cold the long wake case from ota at vdd took 63.6 us. The boost ended about
  10 us after release, against the 36 us designed, and the switch closed at 3 us.
- **Cause:** the timers' 1/1 um copies of M17 (20/1 um) carried about 95 nA, not the twentieth
  (26 nA) that W/L gives, because a narrow pfet has a smaller threshold.
- **Fix:** the switch timer's MIM is 18 x 18 um, and the boost timer runs on a 1/4 um copy
  into 30 x 30 um, which hold the switch about 5 us and the boost about 50 us at ss_cold.

## Power-down: the switch was nearly off at mid-rail at ss_cold

- **Seen:** with a minimum transmission gate (0.42/0.15 um each half) the OTA's output sat
  0.28 V below ota while it slewed through 0.9 V at ss_cold.
- **Cause:** at 1.62 V and -40 C both halves have a threshold near 0.8 V plus body effect,
  so near mid-rail neither conducts well.
- **Fix:** both halves are 2 um wide. The injection grows to about 2.5 fC, 0.2 mV on C3.

## Power-down: a boost of three tails and two mirrors kicked the held node

- **Seen:** with the second tail three times M18 and the second mirror equal to the first,
  wake_us at tt rose from 0.69 us to 48.8 us: the output difference left its 5 mV band when
  the boost ended, 48 us after release.
- **Cause:** the mirror's current density doubled during the boost, so its gate (about
  2 pF) fell when the boost ended and drew its charge from ota (entry 49 of the design
  review).
- **Fix:** the second tail equals M18, so tail and mirror double together and the density
  holds. At ss_cold the tail gains only about 1.4 times, and the long case there takes
  about 42 us.

## Wake bench: the long cases settled in power-down

- **Seen:** the first runs of the long cases gave wake_us of 80 us (the whole window) and a
  settled bias of 0.4 pA.
- **Cause:** the bench's operating point for the settled values used the source's DC value,
  which the long cases set high, so the "settled" state was the powered-down one.
- **Fix:** the bench holds pd low for its settling operating points; the reset before the
  transient restores the source.

## Power-down: the end of the boost kicked the held node at ff, 100 C, 1.98 V

- **Seen:** outside CI, at ff, 100 C and 1.98 V (`make crossings-pd`), the short wake case
  took 53 us: ota stepped up by 8 to 11 mV when the boost ended, 52 us after release, and
  the output difference left its band. The long case from vdd took 52 us.
- **Cause:** two overlaps. The second mirror's pass switch and its pull-down switched on one
  edge, so for a moment the pull-down drew mir down through the pass switch (0.73 to 0.56 V);
  its recharge came from ota. And with the tail switch on MBT's source, the charge left on
  that node ran on into the tail after the boost had ended.
- **Fix:** the pull-down and the tail switch take a later edge (boostd, one inverter after
  boost), so the pass switch opens first, and the tail switch moved to MBT's drain. The short
  case there then took 0.62 us and the long case 18 us.

## CI over 30 minutes after power-down

- **Seen:** `.ci/run` on a clean clone with an empty HOME took 35 min 18 s on 8 cores, against
  the 30 minutes it is held to (the oveline run's spec rows 1472 s, its faults about 520 s).
- **Cause:** three parts. The wake bench's short case at ss_hot ran 493 s instead of about
  30 s: in the settled state before pd rises, ngspice fell into a fixed three-step cycle of
  25 to 100 ps steps (the same three values of the output common mode, 0.5 mV apart, over and
  over) until pd moved the circuit, and this run ended the spec phase. The PAM4 transients
  run longer than before power-down (the PAM4 bench at ff_cold in both settings took 857 s
  against 634 s for the cells before power-down, each measured beside one other PAM4 run), because the buffer's drain switch adds Newton iterations on the pw2dn
  junctions (a 10 ns PAM4 run takes 6.5 s without the two junctions and 25 to 42 s with
  them). And the model bench, which a planted fault reruns at every corner, now also runs the
  wake bench.
- **Fix:** not made. The settled stretch before pd rises could be shortened, and a stiffer
  representation of the junctions or a decoupled drain node could be tried; each changes the figures of
  the release run, so it waits for the next release.
