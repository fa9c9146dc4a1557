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

## PMOS bleed in triode at stage 2's positive peak

- **Seen:** with the plan's bleed of 0.3 mA a side, THD was -45.3 dBc at tt and stage 2
  alone gave -45.4 dBc. Removing stage 2's bleed in a scratch run gave -52.8 dBc.
- **Cause:** the bleed's Vdsat is about 0.25 V at tt, because vbp fixes its overdrive. The
  stage-2 DC drop was 0.35 V and the positive peak takes 0.12 V of it, so the bleed left
  saturation on every positive peak.
- **Fix (partial):** bleed cut to 0.2 mA (8 units). THD is now -50.3 dBc at tt and the bleed
  keeps 31 mV at the peak. At ss_cold and ss_hot it still dips 16 mV and 8 mV below its
  Vdsat; row bleed_peak keeps that visible and is open.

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
