* Gain stage: one stage from a 100 ohm differential source, loaded by the next stage
.include ../spice/coil.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vref bias_cgm

* SOURCE
vcm cm 0 1.2
vin vd 0 dc 0 ac 1
esp srcp cm vd 0 0.5
esn srcn cm vd 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* STAGE UNDER TEST
xs1 0 inp inn o1p o1n l1p l1n vbn gain_stage
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}

* NEXT STAGE AS LOAD
xs2 0 o1p o1n o2p o2n l2p l2n vbn gain_stage
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}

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
