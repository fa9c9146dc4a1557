* Oveline model fit: stage 1 from the 100 ohm source, loaded by stage 2, the buffer and the aux pair
.include ../../spice/coil.spice
.param gsel=1
.param pd=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
xbias vdd 0 vbn vbp vref pd bias_cgm

* SOURCE
vcm cm 0 1.2
vin vd 0 dc 0 ac 1
esp srcp cm vd 0 0.5
esn srcn cm vd 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* STAGE 1 AND ITS COILS
rg1p inp g1p {r_pair}
rg1n inn g1n {r_pair}
xs1 vdd 0 g1p g1n o1p o1n l1p l1n vbn gsel gain_stage
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}

* LOAD
* The aux pair sits at its balanced point, ctl on vref. Stage 2 carries its own coils and the
* buffer, because its input capacitance follows its gain (Miller): without the buffer, the
* stages' product came out 7% wider than the whole amplifier at tt.
rg4c vref g4c {r_aux}
rg4r vref g4r {r_aux}
xaux 0 g4c g4r o1p o1n vbn offset_aux
rg2p o1p g2p {r_pair}
rg2n o1n g2n {r_pair}
xs2 vdd 0 g2p g2n o2p o2n l2p l2n vbn gsel gain_stage
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}
cw1p o1p 0 {c_stage}
cw1n o1n 0 {c_stage}
cwl1p l1p 0 {c_coil}
cwl1n l1n 0 {c_coil}
cwl2p l2p 0 {c_coil}
cwl2n l2n 0 {c_coil}
cw2p o2p 0 {c_stage}
cw2n o2n 0 {c_stage}
rg3p o2p g3p {r_follower}
rg3n o2n g3n {r_follower}
xbuf vdd 0 g3p g3n outp outn vbn pd out_buffer
cop outp 0 {150f + c_pin}
con outn 0 {150f + c_pin}

.control
save v(o1p) v(o1n)
op
let o1_cm_v = (v(o1p) + v(o1n)) / 2
echo "o1_cm_v = $&o1_cm_v"
ac dec 100 1e6 20e9
let h = v(o1p) - v(o1n)
wrdata stage1_ac.txt h
.endc
.end
