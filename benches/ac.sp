* Oveline ac: gain, bandwidth, group delay, high-pass corner and the operating point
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
vin vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp inp 50
rsn sn inn 50

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

* TAIL REPLICAS
* The gain stages may be extracted, which renames their devices, so each stage's p-side tail
* is copied here with its drain held at the stage's source node. The copy carries the same
* current and gives the tail's Vdsat. W, L and nf are those of M5 and M6 in gain_stage.
.subckt tail_replica d g s
xm d g s s sky130_fd_pr__nfet_01v8 L=0.5 W=500 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends tail_replica
et1 nt1 0 xdut.xcore.xs1.sp 0 1
vt1 nt1 dt1 0
xt1 dt1 xdut.xcore.vbn 0 tail_replica
et2 nt2 0 xdut.xcore.xs2.sp 0 1
vt2 nt2 dt2 0
xt2 dt2 xdut.xcore.vbn 0 tail_replica

.control
save all @m.xt1.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xt2.xm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xint.xm18.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op

* OPERATING POINT
* Stage 2 carries no aux current, so its drop over its tail current gives RL for both stages.
let itail1 = i(vt1)
let itail2 = i(vt2)
let rl = (v(xdut.xcore.l2p) - v(xdut.xcore.o2p)) / itail2
let vr1_v = rl * itail1
let vr2_v = rl * itail2
let drop1_v = (v(xdut.xcore.l1p) - v(xdut.xcore.o1p) + v(xdut.xcore.l1n) - v(xdut.xcore.o1n)) / 2
let drop2_v = (v(xdut.xcore.l2p) - v(xdut.xcore.o2p) + v(xdut.xcore.l2n) - v(xdut.xcore.o2n)) / 2
let tail1_margin_v = v(xdut.xcore.xs1.sp) - @m.xt1.xm.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_margin_v = v(xdut.xcore.xs2.sp) - @m.xt2.xm.msky130_fd_pr__nfet_01v8[vdsat]
let follower_vgs_v = v(xdut.xcore.o2p) - v(outp)
let out_cm_v = (v(outp) + v(outn)) / 2
let sink_margin_v = v(outp) - @m.xdut.xcore.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
* The OTA tail M18 is a single pfet on the cell's own weak-inversion bias, so its Vdsat is
* its saturation edge and the margin is how far the OTA inputs can still rise.
let ota_tail_vsd = v(vdd) - v(xdut.xcore.xint.tail)
let ota_tail_vdsat = abs(@m.xdut.xcore.xint.xm18.msky130_fd_pr__pfet_01v8[vdsat])
let ota_margin_v = ota_tail_vsd - ota_tail_vdsat
* BIAS CORE
* The smallest Vds over Vdsat of the core's devices that must stay saturated: the pair M1
* and M2, their cascodes and the pfet mirror output M3.
let core_margin_v = @m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let core_margin_v = min(core_margin_v, margin)
let margin = @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let core_margin_v = min(core_margin_v, margin)
let margin = @m.xdut.xcore.xbias.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xbias.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
let core_margin_v = min(core_margin_v, margin)
let margin = abs(@m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let core_margin_v = min(core_margin_v, margin)

let itail1_ma = 1e3 * itail1
echo "itail1_ma = $&itail1_ma"
let rl_ohm = rl
echo "rl_ohm = $&rl_ohm"
echo "vr1_v = $&vr1_v"
echo "vr2_v = $&vr2_v"
echo "drop1_v = $&drop1_v"
echo "drop2_v = $&drop2_v"
echo "tail1_margin_v = $&tail1_margin_v"
echo "tail2_margin_v = $&tail2_margin_v"
echo "follower_vgs_v = $&follower_vgs_v"
echo "out_cm_v = $&out_cm_v"
echo "sink_margin_v = $&sink_margin_v"
echo "ota_margin_v = $&ota_margin_v"
echo "core_margin_v = $&core_margin_v"

* GAIN, BANDWIDTH AND GROUP DELAY
ac dec 200 1e7 20e9
let h = v(outp) - v(outn)
let gain = db(h)
let delay = -deriv(unwrap(cph(h)))/(2*pi)
meas ac gain_db find gain at=10e6
let corner3 = gain_db - 3
meas ac bw when gain=corner3 fall=1
meas ac delay100 find delay at=100e6
meas ac delay_max max delay from=100e6 to=1e9
meas ac delay_min min delay from=100e6 to=1e9
set target = "$&corner3"
let bw_ghz = bw/1e9
let gd_var_pct = 100*max(abs(delay_max - delay100), abs(delay_min - delay100))/delay100
let delay100_ps = delay100*1e12
echo "bw_ghz = $&bw_ghz"
echo "gd_var_pct = $&gd_var_pct"
echo "delay100_ps = $&delay100_ps"
wrdata ac_curve.txt gain delay

* HIGH-PASS CORNER
ac dec 50 10 10e6
let gain_low = db(v(outp) - v(outn))
meas ac hpf when gain_low=$target rise=1
let hpf_khz = hpf/1e3
echo "hpf_khz = $&hpf_khz"
.endc
.end
