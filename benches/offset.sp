* Oveline offset: closed-loop DC output offset, one mismatch sample a run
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
op
let vos_mv = 1e3 * (v(outp) - v(outn))
let ctl_v = v(xdut.ctl)
let vref_v = v(xdut.xcore.vref)
echo "vos_mv = $&vos_mv"
echo "ctl_v = $&ctl_v"
echo "vref_v = $&vref_v"
.endc
.end
