* Oveline power: supply power with a quiet input, from a transient
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.param gsel=1
.param pd=0

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
rsp cm inp 50
rsn cm inn 50

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

.control
save vdd pd gsel vdd#branch vpd#branch vgsel#branch
tran 0.1n 200n
let supply_mw = -1e3 * v(vdd) * vdd#branch
meas tran p_avg avg supply_mw from=100n to=200n
let p_mw = p_avg
echo "p_mw = $&p_mw"

* SUPPLY CURRENT
* From vdd and from whichever of the pd and gsel pins is driven high. A pin held low sinks the
* current of its pull-up, which vdd already gives.
let supply_ua = -1e6 * (vdd#branch + v(pd) / v(vdd) * vpd#branch + v(gsel) / v(vdd) * vgsel#branch)
meas tran supply_avg avg supply_ua from=100n to=200n
let supply_ua = supply_avg
echo "supply_ua = $&supply_ua"
.endc
.end
