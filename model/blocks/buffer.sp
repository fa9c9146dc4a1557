* Oveline model fit: output buffer driven at stage 2's output common mode, loaded by the pins
* and the offset integrator's sense inputs
.include ../../spice/coil.spice
.param o2_cm=1.44
.param pd=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd 0 {pd*vdd}
xbias vdd 0 vbn vbp vref pd bias_cgm

* DRIVE
vcm cm 0 {o2_cm}
vin vd 0 dc 0 ac 1
esp o2p cm vd 0 0.5
esn o2n cm vd 0 -0.5

* BUFFER AND LOAD
rg3p o2p g3p {r_follower}
rg3n o2n g3n {r_follower}
xbuf vdd 0 g3p g3n outp outn vbn pd out_buffer
cop outp 0 {150f + c_pin}
con outn 0 {150f + c_pin}
xint vdd 0 outp outn ctl vbp pd offset_integrator
cwc ctl 0 {c_loop}

.control
save v(outp) v(outn)
op
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"
ac dec 100 1e6 20e9
let h = v(outp) - v(outn)
wrdata buffer_ac.txt h
.endc
.end
