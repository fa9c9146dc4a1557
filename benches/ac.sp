* Oveline ac: gain, bandwidth, group delay, high-pass corner and the operating point
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vcm cm 0 1.2
vin vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp inp 50
rsn sn inn 50

* DUT AND LOAD
xdut vdd 0 inp inn outp outn oveline
clp outp 0 150f
cln outn 0 150f

.control
* device probes for the operating-point table
save all @m.xdut.xcore.xs1.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xs1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xs2.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xs2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xs2.xm4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xs1.xm8.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xs2.xm8.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xs2.xm8.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xint.xm1.msky130_fd_pr__pfet_01v8[vth]
op

* OPERATING POINT
* RL is read on stage 2, which has no aux current, and serves both stages.
let iload2 = @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xs2.xm4.msky130_fd_pr__nfet_01v8[id] - abs(@m.xdut.xcore.xs2.xm8.msky130_fd_pr__pfet_01v8[id])
let rl = (v(xdut.xcore.l2p) - v(xdut.xcore.o2p)) / iload2
let vr1_v = rl * @m.xdut.xcore.xs1.xm5.msky130_fd_pr__nfet_01v8[id] / 2
let vr2_v = rl * @m.xdut.xcore.xs2.xm5.msky130_fd_pr__nfet_01v8[id] / 2
let drop1_v = (v(xdut.xcore.l1p) - v(xdut.xcore.o1p) + v(xdut.xcore.l1n) - v(xdut.xcore.o1n)) / 2
let drop2_v = (v(xdut.xcore.l2p) - v(xdut.xcore.o2p) + v(xdut.xcore.l2n) - v(xdut.xcore.o2n)) / 2
let tail1_margin_v = v(xdut.xcore.xs1.tail) - @m.xdut.xcore.xs1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_margin_v = v(xdut.xcore.xs2.tail) - @m.xdut.xcore.xs2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let bleed1_margin_v = v(vdd) - v(xdut.xcore.o1p) - abs(@m.xdut.xcore.xs1.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let bleed2_margin_v = v(vdd) - v(xdut.xcore.o2p) - abs(@m.xdut.xcore.xs2.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let out_cm_v = (v(outp) + v(outn)) / 2
let sink_margin_v = v(outp) - @m.xdut.xcore.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
* The OTA tail is a stack of eight unit pfets. Its saturation edge is taken as the top
* device's overdrive, so the margin is how far the OTA inputs can still rise.
let ota_tail_vsd = v(vdd) - v(xdut.xcore.xint.tail)
let ota_tail_vov = v(vdd) - v(xdut.xcore.vbp) - abs(@m.xdut.xcore.xint.xm1.msky130_fd_pr__pfet_01v8[vth])
let ota_margin_v = ota_tail_vsd - ota_tail_vov
echo "vr1_v = $&vr1_v"
echo "vr2_v = $&vr2_v"
echo "drop1_v = $&drop1_v"
echo "drop2_v = $&drop2_v"
echo "tail1_margin_v = $&tail1_margin_v"
echo "tail2_margin_v = $&tail2_margin_v"
echo "bleed1_margin_v = $&bleed1_margin_v"
echo "bleed2_margin_v = $&bleed2_margin_v"
echo "out_cm_v = $&out_cm_v"
echo "sink_margin_v = $&sink_margin_v"
echo "ota_margin_v = $&ota_margin_v"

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
