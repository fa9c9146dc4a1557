* Oveline core: two gain stages with their coils, the output buffer, the bias and the
* offset loop, open between ctl_o and ctl_i.
.subckt oveline_core vdd vss inp inn outp outn ctl_o ctl_i gsel pd

* BIAS
xbias vdd vss vbn vbp vref pd bias_cgm

* GAIN STAGES
* gsel steps both stages together, 3.2 dB each
xs1 vdd vss g1p g1n o1p o1n l1p l1n vbn gsel gain_stage
xs2 vdd vss g2p g2n o2p o2n l2p l2n vbn gsel gain_stage

* OUTPUT BUFFER
xbuf vdd vss g3p g3n outp outn vbn pd out_buffer

* COILS
* On the drawn stages, with the gate-resistance estimates and the high setting's MIMs, o1
* shows 281 fF and o2 188 fF a side behind 319 ohm at 200 MHz (tt, coils shorted), so 7.5 and
* 4.55 nH from coil.spice give m = 3.8 and 4.2. The specification's m = 3.1 would leave the
* fast-cold corner's delay rising; these values hold both gain settings' delay variation
* under 6.5 and 8% over the five corners.
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}

* OFFSET LOOP
xint vdd vss outp outn ctl_o vbp pd offset_integrator
xaux vss g4c g4r o1p o1n vbn offset_aux

* WIRE LOADS
* Estimates from coil.spice. The drawn gain stage carries its own wiring in its extraction, and
* none of these lies inside it.
cw1p o1p vss {c_stage}
cw1n o1n vss {c_stage}
cw2p o2p vss {c_stage}
cw2n o2n vss {c_stage}
cwl1p l1p vss {c_coil}
cwl1n l1n vss {c_coil}
cwl2p l2p vss {c_coil}
cwl2n l2n vss {c_coil}
cwop outp vss {c_pin}
cwon outn vss {c_pin}
cwco ctl_o vss {c_loop}
cwci ctl_i vss {c_loop}

* GATE RESISTANCE
* Estimates from coil.spice, in series with each pair's and follower's gates, until an
* extraction carries the poly's resistance.
rg1p inp g1p {r_pair}
rg1n inn g1n {r_pair}
rg2p o1p g2p {r_pair}
rg2n o1n g2n {r_pair}
rg3p o2p g3p {r_follower}
rg3n o2n g3n {r_follower}
rg4c ctl_i g4c {r_aux}
rg4r vref g4r {r_aux}
.ends oveline_core
