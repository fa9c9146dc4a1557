* Oveline model fit: compression of the forward path at DC, offset loop held at its balance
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
vin vd 0 dc 0
esp srcp cm vd 0 0.5
esn srcn cm vd 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* FORWARD PATH
* At DC the coils are their series resistance, and the wire loads and gate resistances play
* no part.
xs1 vdd 0 inp inn o1p o1n l1p l1n vbn gsel gain_stage
xl1p vdd l1p coil l={l_stage1}
xl1n vdd l1n coil l={l_stage1}
xaux 0 vref vref o1p o1n vbn offset_aux
xs2 vdd 0 o1p o1n o2p o2n l2p l2n vbn gsel gain_stage
xl2p vdd l2p coil l={l_stage2}
xl2n vdd l2n coil l={l_stage2}
xbuf vdd 0 o2p o2n outp outn vbn pd out_buffer

.control
* Low gain compresses at about twice the input of high gain, so the sweep runs to 0.5 V.
save v(outp) v(outn)
dc vin -0.5 0.5 0.0025
let out = v(outp) - v(outn)
wrdata chain_dc.txt out
.endc
.end
