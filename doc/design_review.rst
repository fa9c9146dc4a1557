Design review
=============

The plan was reviewed before design work for faults that could be shown with a concrete
case at the worst corner. Entries 1 to 13 come from the review of the first plan. Entries 14
to 20 come from the second review, after the first circuit had been measured at the corners
and crossings. Entries 21 to 23 come from one reviewer who had no part in the sizing of the
operating-point change and read only the specification, the limits and the sized plan,
before the cells were changed. Entries 24 to 27 come from the review of the signed-off design
and 28 to 32 from the review of the plan for the modes and the drawn core.

The gain step was reviewed three times before its design work, each time by one reviewer
who had no part in it and read only the specification, the limits, the plan and the sizing
under review. Entries 33 and 34 come from the review of the first sizing, 36 to 39 from the
review of the revised sizing with its delay compensation, and 41 and 42 from the review of
the high setting's MIMs. Entries 35 and 40 are the project's own, from runs. The reviews found
no fault in the switch's gate drive and Ron at every corner, its off leakage at 100 C, the
headroom of the tails at ss_hot_lowr with the larger source swing, THD in the low setting,
the offset loop in both settings, floating nodes, the charge that a mode change injects,
the MOS capacitor's linearity and oxide voltage, and the high setting's stability with the
MIMs. The table keeps each finding with its failing case, its severity, the fix and the
test or run that covers it.

Power-down was reviewed before its design work by one reviewer who had no part in it and read
only the specification, the limits and the changed plan, with the two cells it changes as they
stood. Entries 48 to 55 are its findings. It also found no fault in the switch's charge
injection (about 0.5 fC at minimum size), the open switch's leakage (1 to 19 pA at ff and
100 C, from its own device runs) and the start-up's firing on every release.

Status is that of ``signoff run signoff/oveline.toml`` on this tree, with both gain stages
extracted from their layout and the other cells from their schematics, unless a row says
otherwise. Rows marked open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Stage-2 tail in triode at ss, 100 C, low R, 1.62 V, because the constant-gm bias
       raises I·RL to 1.73 of typical.
     - Serious
     - In the first cut a PMOS bleed on each load. Now degenerated stages at V_R = 0.35 V
       with no bleed, and ss_hot_lowr is a locked corner (entries 14, 18 and 19).
     - Row tail2_headroom from the ac bench at every corner; ``make crossings``.
     - Met. 0.120 V at ss_hot_lowr, the least.
   * - 2
     - THD fails at ss_cold where V_R falls to 0.23 to 0.25 V.
     - Serious
     - HD3 budgeted as an amplitude sum. Degeneration (T = 0.79 at tt) lowers stage 2's
       HD3 at V_R = 0.35 V.
     - Row thd at every corner.
     - Met. -45.2 dBc at ss_cold, the worst (-46.2 dBc at gsel low).
   * - 3
     - Gain budget leaves out ro, so L = 0.15 µm pairs give 10.5 to 12.4 dB.
     - Serious
     - Gain on RL || ro with the aux drains and the follower. The pair is now at
       L = 0.18 µm, and degeneration raises its output resistance (entry 18).
     - Row gain at every corner.
     - Met. 13.44 to 14.60 dB.
   * - 4
     - Buffer output common mode 0.25 V below plan, sink out of saturation on negative
       peaks.
     - Serious
     - Follower longer than minimum, now 84/0.25 µm in a deep n-well with its body on its
       source (entry 16).
     - Row sink_headroom from the ac bench; row thd.
     - Met. 0.251 V at ss_hot_lowr, the least.
   * - 5
     - A pfet_01v8 OTA pair has its input ceiling near 0.5 V at 1.62 V.
     - Serious
     - pfet_01v8_lvt pair with its n-well on its source, sense lines pulled up by a fifth
       toward vdd, and the OTA output shifted down to ctl by a follower.
     - Row ota_headroom; rows offset and loop_pm.
     - Met. 0.062 V at ss_cold, the least.
   * - 6
     - PAM4 operating point taken with the first symbol applied, so RLM reads 0.83 to 0.93.
     - Serious
     - Zero input for the operating point, a settling preamble, a balanced seeded pattern,
       output mean printed.
     - pam4 bench; rows rlm_tt and rlm.
     - Met. RLM 0.977 at the worst corner (0.971 at gsel low).
   * - 7
     - A start-up leg stuck on passes the current rows.
     - Serious
     - Row startup_leg read at least five bias time constants after the ramp.
     - Row startup_leg; planted fault ``tests/faults/startup_leg_stuck.patch``.
     - Met, and the fault is caught.
   * - 8
     - A models configuration runs no DRC, LVS or extraction.
     - Serious
     - gain_stage gets its own analog configuration and its layout key.
     - ``signoff run`` on both configurations.
     - Met. ``signoff/gain_stage.toml`` ends in SIGNOFF PASS.
   * - 9
     - Drive scaled from the small-signal gain leaves the swing at 380 to 389 mV.
     - Medium
     - Drive iterated on the measured output in the deck.
     - Rows thd_swing and pam4_swing.
     - Met. 399.5 to 400.3 mV in both settings.
   * - 10
     - Systematic offset of the loop when the OTA balances away from vref.
     - Medium
     - OTA gain above 200 with its mirror balancing near vref.
     - offset bench prints ctl and vref; row offset.
     - Met. -5.04 to 3.47 mV, mean ± 3 sigma (-5.01 to 3.44 mV at gsel low).
   * - 11
     - High-pass delay at ff_cold takes 5 to 8% of the delay row.
     - Minor
     - Corner at most 100 kHz at every corner. This is the design's own aim, and no row holds
       it. Row hpf holds the specification's 1000 kHz.
     - Rows hpf (at most 1000 kHz) and gd_var.
     - Met in the release run: 25.0 to 48.9 kHz over the five corners, the highest at ff_cold
       (row hpf, gain stages extracted), and 18.3 to 35.7 kHz at gsel low (row hpf_low).
   * - 12
     - Aux current left out of stage 1's drop.
     - Minor
     - Counted in the operating point.
     - ac bench prints drop1_v with the aux current in it; row tail2_headroom.
     - Counted. See row 1.
   * - 13
     - Group-delay figures mislabelled in the plan.
     - Minor
     - Restated with signs.
     - Row gd_var at every corner.
     - Met. 6.44% at ss_hot_lowr, the worst.
   * - 14
     - The locked corners hid the worst case. With low R at ss, 100 C and 1.62 V the first
       cut's bias rose to 45.2 uA and the amplifier stopped working (gain 5.8 dB, both tails
       and the buffer sink in triode, loop gain below one).
     - Serious
     - ss_hot_lowr is a fifth locked corner. The stages are degenerated and the bias core
       runs at the pair's inversion level, so the current rises 1.5 times there, not 1.8.
     - Every row at ss_hot_lowr in ``signoff run signoff/oveline.toml``.
     - Met. Every row holds at ss_hot_lowr (gain 13.44 dB, stage-2 tail 0.120 V).
   * - 15
     - A loop margin near 150 degrees passed the row while the loop gain only just reached
       one (ss_hot in the first cut, crossover at 7.5 kHz).
     - Medium
     - The loop bench prints the loop's DC gain and unity-gain frequency beside the margin.
     - loop bench at every corner (loop_dc_db, ugf_khz, pm_deg).
     - Met. Loop DC gain 40.8 to 45.7 dB, crossover 27 to 54 kHz and margin 83.7 to 86.0
       degrees at gsel high; 37.9 to 42.6 dB, 19 to 38 kHz and 85.7 to 87.5 degrees at gsel
       low, where stage 2's step lowers the loop gain.
   * - 16
     - The follower's Vgs, not the gain stages, sets the sink's room. At ss_hot_lowr the
       first cut's follower needed about 1.1 V with its body on vss.
     - Serious
     - Follower 84/0.25 um in a deep n-well with its body on its source (0.785 V at
       ss_hot_lowr), its junction to the deep n-well carried as a diode on each output.
       The bias current now rises 1.5 times at ss_hot_lowr rather than 1.8, so the sink
       stays on vbn. The ac bench prints the follower's Vgs.
     - Rows sink_headroom and ota_headroom at every corner.
     - Met. Follower Vgs 0.787 V and sink margin 0.251 V at ss_hot_lowr.
   * - 17
     - A bias core at the pair's length makes ss_hot_lowr worse (2.75 times the current).
     - Serious
     - Struck. The core stays at L = 2 um. It is made four times wider instead, which puts
       it near the pair's gm/Id so the pair's gm follows it over temperature.
     - Rows gain and tail1_headroom at ss_hot_lowr.
     - Met. Gain 13.44 dB and stage-1 tail margin 0.185 V at ss_hot_lowr.
   * - 18
     - The gain window needs degeneration near T = 0.75, which spends bandwidth.
     - Serious
     - Split tails with RL/3 of load units between the sources, so T = gm RL/6 (0.79 at
       tt) and RL/Rs is a count (now two matched branches of 2RL/3, entry 33). Pair at L = 0.18 um, since at
       0.15 um its output conductance spread the gain over 2.8 dB. Gain is 13.7 to 14.6 dB
       over the corners and crossings on the schematic.
     - Rows gain and bw at every corner, extracted; ``make crossings``.
     - Met. 13.44 to 14.60 dB, and at least 1.73 GHz (ss_hot).
   * - 19
     - A regulated bleed would be as large as stage 2's node and cost bandwidth or gain. The
       first cut's fixed bleed also left saturation at stage 2's positive peak (row
       bleed_peak, -16.5 mV at ss_cold).
     - Serious
     - The bleed is removed. Degeneration lets stage 2 run V_R = 0.35 V at tt, with THD at
       most -45.3 dBc at every corner. Row bleed_peak went with the bleed.
     - Row thd at every corner.
     - Met. THD at most -45.2 dBc (ss_cold).
   * - 20
     - The plan's I·R table was wrong at ss_hot (1.14 of tt measured, 0.85 planned).
     - Medium
     - Table corrected, ss_hot treated as a headroom corner, and ff_cold_highr run as a
       crossing.
     - ac bench operating-point table at every corner; ``make crossings``.
     - Met. The ac bench prints the table at every corner, and doc/crossings.md has the crossings.
   * - 21
     - The sizing left the bias core's pfet mirror unsized. With a small mirror the core's
       M2 is in triode at ss_hot_lowr and the gain falls to 12.5 dB. On the drawn cell the
       cascode MC2 had -65 mV of margin there.
     - Serious
     - Core pfet copies 40/4 um and the cascode-bias diode 3.25/4 um, so every core device
       keeps at least 0.11 V over Vdsat. A project row holds it at every corner.
     - Row core_headroom (ac bench); rows startup, startup_on and startup_leg.
     - Met. 0.111 V at ss_cold, the least.
   * - 22
     - The coils were set near m = 5.2 for the flattest schematic delay. Extra node
       capacitance after extraction raises m further and the delay then falls off,
       10.8% at ff_cold_highr with 60 fF more on each node.
     - Medium
     - Coils refitted on the extracted stages' node capacitance. m = 3.1 there would take
       8.4 and 5.1 nH; 0.89 of that, 7.5 and 4.55 nH (m = 3.5 at tt), kept ff_cold under
       7.2%. On the drawn stages with the gain step, the gate-resistance estimates and the
       MIMs, the same values give m = 3.8 and 4.2 at tt and centre both settings.
     - Row gd_var at every corner, extracted; ff_cold_highr in ``make crossings``.
     - Met. 6.44% at ss_hot_lowr at gsel high, 7.99% at ss_cold at gsel low. Crossings in
       doc/crossings.md.
   * - 23
     - The output load left out the follower's p-well to deep n-well junction, about 54 fF
       on each output.
     - Minor
     - A pw2dn diode of 140 um2 and 47 um edge on each output in out_buffer.
     - Rows bw and gd_var.
     - Carried in every bench.
   * - 24
     - The sign-off rests on estimated parasitics where the tuning is most sensitive. 20 fF
       more of route on stage 2's node moves m as an 11.5% coil error would.
     - Medium
     - Draw the rest of the core and assemble it. Until then ``make sensitivity`` adds 20 and
       40 fF to o1, o2, l1 and l2 at the five corners in both gain settings.
     - ``make sensitivity``, recorded in doc/crossings.md.
     - Run and recorded, failures included (see doc/crossings.md). Open until the core is
       assembled.
   * - 25
     - Gate resistance is in no simulation. The pair's fingers were contacted at one end,
       about 140 ohm a side with the contacts.
     - Serious
     - The pair's gates are contacted at both finger ends. What remains is estimated from the
       layouts and carried in series with each gate in oveline_core (r_pair, r_follower,
       r_aux in spice/coil.spice), and the coils and the high-mode degeneration zero are fitted
       with it.
     - Every bench of the amplifier; derivation and before-and-after figures in
       doc/crossings.md.
     - Carried in every run. The follower's and the aux pair's estimates assume both-end
       contacts in layouts not drawn yet.
   * - 26
     - The stage bench loads the stage lighter than the amplifier does.
     - Medium
     - The stage bench carries stage 2 through its gate resistance, the aux pair's drains,
       the wire-load estimates and the buffer with its 150 fF loads.
     - Rows stage_gain, stage_bw, stage_gain_low and stage_bw_low in
       ``signoff run signoff/gain_stage.toml``.
     - Met, see entry 40. On the new load stage_bw first fell to 1.87 GHz at ss_hot.
   * - 27
     - Offset is never run at ss_cold, where the OTA has its least ceiling margin.
     - Minor
     - ``make mismatch`` also runs ss_cold.
     - ``make mismatch``, recorded in doc/crossings.md.
     - Run and recorded.
   * - 28
     - Parking ctl cannot give a fast wake-up.
     - Serious
     - Keep the charge on ``ota`` in power-down; a separate row for the re-acquisition.
     - Rows wake_us and wake_long_us.
     - Met: the charge on ``ota`` is held behind a switch (entries 49 and 52), figures in
       README.
   * - 29
     - The wake row and its fault could not fail without an input offset.
     - Serious
     - The wake bench drives a 10 mV input and starts ``ota`` at each end of its range.
     - Rows wake_us, wake_long_us, wake_bias; the power-down fault.
     - Met. The fault tests/faults/switch_timer_reset.patch was run before it was committed
       and failed wake_us at all five corners (5.1 to 8.5 us).
   * - 30
     - The gain step's premise was 6 dB short: four times the transimpedance would need
       12 dB.
     - Serious
     - The second lane's TIA gives twice the swing, so a 6 dB step holds 400 mVppd out from
       160 mVppd in.
     - Rows gain_low and thd_low.
     - Met (figures in README).
   * - 31
     - The drawn buffer cannot pass LVS with its deep n-well diodes.
     - Medium
     - The diodes move to the SPICE level above, sized from the drawn deep n-well.
     - The buffer's LVS; rows bw and gd_var.
     - Not built yet (buffer drawing).
   * - 32
     - Extracted cells void the ac bench's device probes.
     - Medium
     - Margins read through replicas driven from labelled nets before each cell is drawn.
     - Every ac row on the extracted cells.
     - Not built yet for the buffer, OTA and bias. The tail replicas now take their sizes
       from one subcircuit in the ac bench.
   * - 33
     - First sizing of the gain step: one 240/0.15 um switch in the switched branch. Its off
       state holds 117 to 165 fF a side (mostly overlap and fringe) behind RL/3 on each
       source, against the 30 fF assumed, and adds 2 to 9 ps of delay rise over the band in
       the low setting.
     - Serious
     - A matched switch, always on, in the fixed branch, so Rs changes by exactly two
       whatever Ron is, which lets both switches shrink to 110/0.15 um. The rest of the delay
       problem was larger than this finding (entry 35).
     - Row gd_var_low at every corner.
     - Met, see entry 35.
   * - 34
     - gsel left open or near mid-rail puts the switch gate between the rails, with Ron from
       26 to 760 ohm, a gain near 10.3 dB and crowbar current in the inverters.
     - Minor
     - Two 0.42/20 um pfets in series pull gsel to vdd in each stage (0.15 to 0.55 uA a
       stage), so an open pin gives the high setting. The datasheet asks for a static level.
     - A run of the ac deck with the gsel source removed (doc/crossings.md).
     - Met, see doc/crossings.md.
   * - 35
     - The doubled degeneration moves the delay. Each source carries 0.6 to 0.76 pF, so the
       degenerated transconductance has a zero at 1/(Rs/2 Cs) and a pole (1 + T) higher.
       In the low setting the zero falls to about 2 GHz and T doubles: on the drawn stage
       with no compensation the delay at 100 MHz fell from 119 to 51 ps at tt and the delay
       variation was 65 to 89% over the five corners. The loads and coils cannot undo it.
       Found in the project's own runs of the first sizing.
     - Serious
     - One load unit and an nfet MOS capacitor (23.2/0.5 um, 4 fingers) on each output,
       whose channel sits on the buffered gsel. In the low setting it is inverted (about
       97 fF) and gives a lag against the lead; in the high setting it is cut off and leaves
       about 23 fF behind the unit. A switched MIM was tried first and failed at ss_hot_lowr,
       where the MIM is at its low corner and the sources' junctions at their high one
       (doc/failures.md).
     - Rows gd_var_low and bw_low at every corner, extracted; ``make crossings``.
     - Met at the five corners (worst in README). Missed at the crossing ff_cold_highr, listed
       in doc/crossings.md.
   * - 36
     - The kit's nfet models are quasi-static, so no run sees the MOS capacitor's channel
       resistance. At L = 1 um it was 31 to 124 ohm over the corners and the signal swing,
       27% of RL at ss_hot_lowr, worth 1.6 to 5 points of low-setting delay variation.
     - Serious
     - L = 0.5 um and W about twice as wide, which cuts it about 3.6 times (about 22 ohm at
       ss, 100 C). What remains is stated in doc/crossings.md as an estimate that no run
       carries, because it lies inside the drawn cell.
     - Estimate in doc/crossings.md.
     - Estimated, not carried.
   * - 37
     - The low setting's delay variation left less margin than the layout parasitics that
       the run did not yet hold (8.6% at ss_cold on a netlist with the new devices added to
       the old extraction).
     - Medium
     - Capacitor and coils re-centred on the drawn and extracted stage, with the chosen
       sizes run rather than interpolated.
     - Row gd_var_low at every corner, extracted; ``make sensitivity``.
     - Met (worst in README). The aim of 7.5% is missed at ss_cold and ss_hot_lowr.
   * - 38
     - One pull-up of 0.42/20 um in each of the two stages sinks 1.8 to 2.2 uA from a low
       gsel at ff, which a power-down current row would not see at gsel high.
     - Minor
     - Two 0.42/20 um pfets in series in each stage: at most about 0.55 uA a stage.
     - The power-down current row, with gsel low as well.
     - Not built yet (power-down).
   * - 39
     - The reviewer's single-device runs refused a 110 um switch: the nfet_01v8 bins stop at
       100 um.
     - Minor
     - None. With 11 fingers the model is binned on 10 um a finger, and every run in the
       project simulates it; the extraction gives eleven 10 um devices.
     - Every bench.
     - Not a fault in the design as netlisted.
   * - 40
     - On the amplifier's own load (entry 26) the drawn stage's bandwidth in the high
       setting fell to 1.87 GHz at ss_hot, against the stage row's 2.0 GHz. The extraction,
       the gate-resistance estimates and the compensation's residual each took part of it.
     - Serious
     - A 12 x 12 um MIM across each outer half of the switched branch. With the switch on it
       adds about 0.3 pF to each source, so the degeneration's zero lifts the high setting's
       bandwidth. With the switch off it hangs behind the switch's own capacitance.
     - Rows stage_bw, bw and gd_var at every corner, extracted.
     - Met (figures in README).
   * - 41
     - The MIMs' bottom plates and routes, and the resized capacitor, were not in the run
       that set the low setting's margin, and the slow-cold corner with low R was never run.
     - Medium
     - The MIMs drawn with their bottom plates on wa and wb over field, the stage extracted,
       the chosen sizes run; ss_cold_lowr added to the crossings.
     - Rows gd_var_low; ``make crossings``.
     - Met at the five corners; crossings in doc/crossings.md.
   * - 42
     - The locked corners always pair low R with low C. The high setting's MIMs would then
       never be seen at their high corner with low R (more delay rise at ss_hot_lowr and
       ff_cold) or at their low corner with high R (less bandwidth lift at ss_hot).
     - Minor
     - Run those mixed cases once outside CI.
     - signoff's sky130 corners pair res and cap, so the cases are run as plain ngspice decks
       made from the sign-off's own decks with the cap parameters swapped (doc/crossings.md).
     - Run and recorded in doc/crossings.md.
   * - 48
     - The long wake case cannot set ``ota`` when pd falls: ``.ic`` acts only at t = 0, and a
       loop that settles first pulls the node back, so the boost and timers go untested.
     - Serious
     - The long cases solve their operating point with pd high and ``ota`` forced, and release
       pd at 0.1 us. The bench prints no wake_us if ``ota`` is more than 20 mV from its forced
       end when pd falls.
     - Row wake_long_us.
     - Met; ``ota`` sits at 0 V or at vdd when pd falls in every run.
   * - 49
     - Ending a tail boost kicks the held integrator: the mirror gate (about 2 pF) falls by
       about 0.1 V at ss_cold, 10 to 15 mV on ``ota`` and 3 to 4 mV at the output, after
       every wake-up.
     - Serious
     - A second mirror is switched in with the second tail, so the mirror's current density
       and gate hardly move when both leave together. A first cut with three times the tail
       and twice the mirror moved the output by more than 5 mV at tt when the boost ended, and
       at ff, 100 C, 1.98 V the switches' overlap kicked ``ota`` by 11 mV until the pull-down
       and the tail switch were given a later edge than the pass switch (doc/failures.md).
     - Rows wake_us and wake_long_us, with an 80 us window that ends after the boost at
       every corner.
     - Met, figures in README.
   * - 50
     - The output-difference check cannot fail an amplifier that stays off: both outputs sit
       together in power-down, and the settled difference is also near zero.
     - Medium
     - The wake-up also waits for the output common mode within 10 mV of its settled value,
       besides the bias and the difference.
     - Rows wake_us and wake_long_us.
     - Met. The 10 MHz tone that the finding also proposed was not added.
   * - 51
     - The boost has little headroom at ss_cold, where the tail copies sit in triode with
       about 0.1 V.
     - Medium
     - The boost is a copy of the tail, so the tail doubles where it can; at ss_cold it
       gains about 1.4 times. The long wake case was budgeted from runs, and the margin at
       the boosted current is a row.
     - Rows wake_long_us and loop_pm_boost.
     - Met, figures in README.
   * - 52
     - A nfet MOS capacitor in depletion would halve the switch timer at ss_cold, below the
       mirror's recharge time, and the boost timer had no reset.
     - Medium
     - Both timers charge MIM capacitors and are reset from pdi. The switch closes about
       5 us after release at ss_cold.
     - Row wake_us; the fault tests/faults/switch_timer_reset.patch.
     - Met, figures in README.
   * - 53
     - ctl sags through its follower in power-down, 0.17 V in 20 us, and its recovery would
       take 3 to 4 us of the 5 us at ss_cold.
     - Minor
     - The follower's drain is opened in power-down, so C4 holds ctl.
     - Row wake_us.
     - Met, figures in README.
   * - 54
     - The switch is not ordered against the bias cut, which stops the OTA's tail within tens
       of nanoseconds.
     - Minor
     - The switch opens from pdi through one NOR gate. The local cut of pbias waits for the
       switch to be open.
     - Printed figure ota_hold_mv of the wake bench (the step of ``ota`` over the
       power-down).
     - Met, figures in README.
   * - 55
     - The plan named a corner that the limits do not define and left out ss_hot.
     - Minor
     - The rows run at the five corners of the limits. pd_current was also run once outside
       CI at ff, 100 C and 1.98 V, the corner of most leakage.
     - Rows pd_current and pd_current_low; ``make crossings-pd``, recorded in
       doc/crossings.md.
     - Met at the five corners. At ff, 100 C, 1.98 V the current is 5.23 uA, over the row's
       5 uA, and stands in signoff/pending.
   * - 56
     - Outside CI, wake_long_us fails at ss_cold with inp above inn, the sign the wake bench
       does not drive, and gd_var_low fails off the five corners.
     - Serious
     - None yet; the documents state both.
     - No bench yet; signoff/pending lists both.
     - Open.

