Design review
=============

The plan was reviewed before design work for faults that could be shown with a concrete
case at the worst corner. The table keeps each finding with its failing case, its severity,
the fix and the test or run that covers it. Status is that of the first-cut schematic in
``signoff run signoff/oveline.toml``. Rows marked open stand in ``signoff/pending``.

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
     - PMOS bleed on each load; the case is a crossing run before the corners close.
     - Row tail2_headroom from the ac bench at every corner; ``make crossings``.
     - Open. -0.012 V at ss_hot, -0.113 V at the crossing.
   * - 2
     - THD fails at ss_cold where V_R falls to 0.23 to 0.25 V.
     - Serious
     - V_R of 0.45 V at tt and HD3 budgeted as an amplitude sum.
     - Row thd at every corner.
     - -42.3 dBc at ss_cold. Open at ss_hot (-39.6 dBc).
   * - 3
     - Gain budget leaves out ro, so L = 0.15 µm pairs give 10.5 to 12.4 dB.
     - Serious
     - Pair at L = 0.25 µm, gain on RL || ro with the aux drains and the follower.
     - Row gain at every corner.
     - 14.58 dB at tt. Open at ss_cold (15.71 dB).
   * - 4
     - Buffer output common mode 0.25 V below plan, sink out of saturation on negative
       peaks.
     - Serious
     - Follower longer than minimum (now L = 0.35 µm), stage-2 output raised by the bleed.
     - Row sink_headroom from the ac bench; row thd.
     - Open at ss_hot (0.105 V against 0.2 V).
   * - 5
     - A pfet_01v8 OTA pair has its input ceiling near 0.5 V at 1.62 V.
     - Serious
     - pfet_01v8_lvt pair with its n-well on its source; sense lines pulled up toward vdd.
     - Row ota_headroom; rows offset and loop_pm.
     - Open at ss_cold (-0.058 V): the tail stack, not the pair, runs out of room.
   * - 6
     - PAM4 operating point taken with the first symbol applied, so RLM reads 0.83 to 0.93.
     - Serious
     - Zero input for the operating point, a settling preamble, a balanced seeded pattern,
       output mean printed.
     - pam4 bench; rows rlm_tt and rlm.
     - Met. RLM 0.989 at tt, 0.959 worst, output mean 0.08 mV at tt.
   * - 7
     - A start-up leg stuck on passes the current rows.
     - Serious
     - Row startup_leg read at least five bias time constants after the ramp.
     - Row startup_leg; planted fault ``tests/faults/startup_leg_stuck.patch``.
     - Met, and the fault is caught (leg at 93%).
   * - 8
     - A models configuration runs no DRC, LVS or extraction.
     - Serious
     - gain_stage gets its own analog configuration and its layout key.
     - ``signoff run`` on both configurations.
     - Not built yet (drawn core, second release).
   * - 9
     - Drive scaled from the small-signal gain leaves the swing at 380 to 389 mV.
     - Medium
     - Drive iterated on the measured output in the deck.
     - Rows thd_swing and pam4_swing.
     - Met. 399.8 to 400.2 mV.
   * - 10
     - Systematic offset of the loop when the OTA balances away from vref.
     - Medium
     - OTA gain above 200 with its mirror balancing near vref.
     - offset bench prints ctl and vref; row offset.
     - Met. 6.09 mV, mean + 3 sigma.
   * - 11
     - High-pass delay at ff_cold takes 5 to 8% of the delay row.
     - Minor
     - Corner at most 100 kHz at every corner.
     - Rows hpf and gd_var.
     - Met. 73.7 kHz at ff_cold.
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
     - Met. 2.66% worst.
   * - 14
     - The bleed leaves saturation at stage 2's positive peak, since its Vdsat is fixed by
       vbp. THD at ss_cold loses the margin that the HD3 budget counted on.
     - Serious
     - Bleed cut from 0.3 to 0.2 mA a side, which restored -50 dBc at tt. A bleed that
       follows the load drop is still to come.
     - Row bleed_peak from the thd bench at every corner.
     - Open. +30.9 mV at tt, -16.5 mV at ss_cold, -8.5 mV at ss_hot.
   * - 15
     - No fixed bleed fraction gives stage 2 headroom at ss, 100 C, 1.62 V, low R.
     - Serious
     - Crossings run in the first cut. A bleed that follows the load drop is still to come.
     - ``make crossings`` (``doc/crossings.md``); pending item crossing_ss_hot_lowr.
     - Open. Gain 5.8 dB at that crossing, both tails in triode.
