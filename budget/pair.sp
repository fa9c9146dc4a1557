* Oveline budget inputs: RL, the pairs' transconductances and the gain switch, on the schematic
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
save all @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xcore.xs2.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xs2.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xcore.xs1.xm7.msky130_fd_pr__nfet_01v8[gds]
op

* LOAD UNIT
* Stage 2 carries no aux current, so the current in its coil is its load's.
let rl_ohm = (v(xdut.xcore.l2p) - v(xdut.xcore.o2p)) / l.xdut.xcore.xl2p.l1#branch
echo "rl_ohm = $&rl_ohm"

* PAIRS, ONE SIDE
* M1 and M2 are the two halves of the p side.
let gm1_ms = 1e3 * (@m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[gm])
let gmb1_ms = 1e3 * (@m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[gmbs])
let gm2_ms = 1e3 * (@m.xdut.xcore.xs2.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[gm])
let gmb2_ms = 1e3 * (@m.xdut.xcore.xs2.xm1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8[gmbs])
echo "gm1_ms = $&gm1_ms"
echo "gmb1_ms = $&gmb1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gmb2_ms = $&gmb2_ms"

* GAIN SWITCH
* M7 is the switch of the branch that stays on, with its drain and source at the same level.
let rsw_ohm = 1 / @m.xdut.xcore.xs1.xm7.msky130_fd_pr__nfet_01v8[gds]
echo "rsw_ohm = $&rsw_ohm"
.endc
.end
