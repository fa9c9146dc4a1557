* Gain stage: one stage from a 100 ohm differential source, loaded as stage 1 of the core
.include ../spice/coil.spice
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

* STAGE UNDER TEST
rg1p inp g1p {r_pair}
rg1n inn g1n {r_pair}
xs1 vdd 0 g1p g1n o1p o1n l1p l1n vbn gsel gain_stage
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}

* AUX PAIR
* ctl and vref both on the bias cell's vref, so its drains load o1p and o1n alike
xaux 0 vref vref o1p o1n vbn offset_aux

* NEXT STAGE AS LOAD
rg2p o1p g2p {r_pair}
rg2n o1n g2n {r_pair}
xs2 vdd 0 g2p g2n o2p o2n l2p l2n vbn gsel gain_stage
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}

* OUTPUT BUFFER ON STAGE 2
rg3p o2p g3p {r_follower}
rg3n o2n g3n {r_follower}
xbuf vdd 0 g3p g3n outp outn vbn pd out_buffer
clp outp 0 150f
cln outn 0 150f

* WIRE LOADS
cw1p o1p 0 {c_stage}
cw1n o1n 0 {c_stage}
cw2p o2p 0 {c_stage}
cw2n o2n 0 {c_stage}
cwl1p l1p 0 {c_coil}
cwl1n l1n 0 {c_coil}
cwl2p l2p 0 {c_coil}
cwl2n l2n 0 {c_coil}
cwop outp 0 {c_pin}
cwon outn 0 {c_pin}

.control
save v(o1p) v(o1n)
op
let out_cm_v = (v(o1p) + v(o1n)) / 2
echo "out_cm_v = $&out_cm_v"

ac dec 200 1e7 20e9
let gain = db(v(o1p) - v(o1n))
meas ac stage_gain_db find gain at=10e6
let corner3 = stage_gain_db - 3
meas ac bw when gain=corner3 fall=1
let stage_bw_ghz = bw / 1e9
echo "stage_bw_ghz = $&stage_bw_ghz"
.endc
.end
