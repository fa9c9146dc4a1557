* Oveline loop: offset-loop gain and phase margin, broken between ctl_o and ctl_i
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.param gsel=1
.param pd=0
.param boost=0

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
rsp cm inp 50
rsn cm inn 50

* DUT, LOAD AND LOOP BREAK
* The series source keeps the loop closed at DC and injects at the high-impedance gate side,
* so the loop gain is -v(ctl_o)/v(ctl_i).
xdut vdd 0 inp inn outp outn ctl_o ctl_i gsel pd oveline_core
vinj ctl_i ctl_o dc 0 ac 1

* BOOST
* boost = 1 holds the boost timer's ramp at 0, as in the first tens of microseconds after pd
* falls, so the margin is that of the OTA at its boosted current.
* Otherwise the resistor is 1e15 ohm, femtoamperes on a node charged by tens of nanoamperes.
rboost xdut.xint.tw2 0 {boost > 0.5 ? 1 : 1e15}
clp outp 0 150f
cln outn 0 150f

.control
save ctl_o ctl_i
ac dec 50 10 100e6
let loopgain = -v(ctl_o)/v(ctl_i)
let magnitude = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac ugf when magnitude=0 fall=1
meas ac phase_ugf find phase at=ugf
meas ac loop_dc_db find magnitude at=10
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
wrdata loop_curve.txt magnitude phase
.endc
.end
