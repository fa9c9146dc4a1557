* Oveline model fit: offset loop opened at the sensed output, integrator and aux pair on
* stage 1's loads
.include ../../spice/coil.spice
.param out_cm=0.71
.param gsel=1
.param pd=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
xbias vdd 0 vbn vbp vref pd bias_cgm

* SENSE DRIVE
vcm cm 0 {out_cm}
vsd sd 0 dc 0 ac 1
esp outp cm sd 0 0.5
esn outn cm sd 0 -0.5

* INTEGRATOR AND AUX PAIR
xint vdd 0 outp outn ctl vbp pd offset_integrator
cwc ctl 0 {c_loop}
rg4c ctl g4c {r_aux}
rg4r vref g4r {r_aux}
xaux 0 g4c g4r o1p o1n vbn offset_aux

* STAGE 1 AS THE AUX LOAD
vcmi cmi 0 1.2
rsp cmi inp 50
rsn cmi inn 50
rg1p inp g1p {r_pair}
rg1n inn g1n {r_pair}
xs1 vdd 0 g1p g1n o1p o1n l1p l1n vbn gsel gain_stage
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}
cw1p o1p 0 {c_stage}
cw1n o1n 0 {c_stage}
cwl1p l1p 0 {c_coil}
cwl1n l1n 0 {c_coil}

.control
save v(ctl) v(vref) v(o1p) v(o1n)

* BALANCE
* The integrator's own DC gain would rail ctl on a few millivolts of systematic offset, so the
* sense input is first set where ctl meets vref and the aux pair is balanced.
dc vsd -0.02 0.02 0.0002
let unbalance = v(ctl) - v(vref)
meas dc balance when unbalance=0
let sense_balance_mv = 1e3 * balance
echo "sense_balance_mv = $&sense_balance_mv"
alter vsd dc = $&balance
op
let ctl_unbalance_mv = 1e3 * (v(ctl) - v(vref))
echo "ctl_unbalance_mv = $&ctl_unbalance_mv"
ac dec 20 1 1e8
let gint = v(ctl)
let gaux = (v(o1p) - v(o1n)) / v(ctl)
wrdata loop_ac.txt gint gaux
.endc
.end
