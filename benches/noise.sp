* Oveline noise: input-referred noise from 1 MHz to 1.2 GHz, noiseless source
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.param gsel=1
.param pd=0
* KLU breaks .noise in this ngspice, so the Sparse solver is selected.
.options sparse

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
vin vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

.control
noise v(outp,outn) vin dec 50 1e6 1.2e9
setplot noise2
let vn_uv = 1e6 * inoise_total
echo "vn_uv = $&vn_uv"
.endc
.end
