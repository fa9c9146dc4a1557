* Oveline model fit: stage 2 driven at stage 1's output common mode, loaded by the buffer
.include ../../spice/coil.spice
.param o1_cm=1.44
.param gsel=1
.param pd=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
xbias vdd 0 vbn vbp vref pd bias_cgm

* DRIVE
vcm cm 0 {o1_cm}
vin vd 0 dc 0 ac 1
esp o1p cm vd 0 0.5
esn o1n cm vd 0 -0.5

* STAGE 2 AND ITS COILS
rg2p o1p g2p {r_pair}
rg2n o1n g2n {r_pair}
xs2 vdd 0 g2p g2n o2p o2n l2p l2n vbn gsel gain_stage
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}
cwl2p l2p 0 {c_coil}
cwl2n l2n 0 {c_coil}
cw2p o2p 0 {c_stage}
cw2n o2n 0 {c_stage}

* LOAD
rg3p o2p g3p {r_follower}
rg3n o2n g3n {r_follower}
xbuf vdd 0 g3p g3n outp outn vbn pd out_buffer
cop outp 0 {150f + c_pin}
con outn 0 {150f + c_pin}

.control
save v(o2p) v(o2n)
op
let o2_cm_v = (v(o2p) + v(o2n)) / 2
echo "o2_cm_v = $&o2_cm_v"
ac dec 100 1e6 20e9
let h = v(o2p) - v(o2n)
wrdata stage2_ac.txt h
.endc
.end
