* Oveline bias_cgm start-up after a supply ramp from 0 V
.param tramp=1e-6
* The bias comes within 1% of its final current 0.72 us after a 1 us ramp at ss_cold, the
* slowest corner (time constant near 0.16 us with the 15 pF vbn load), so 20 us is well over
* five time constants.
.param tsettle=20e-6
* pd_hold > 0 holds pd high through the ramp and releases it that long after, so the core
* starts from its cut state at full supply
.param pd_hold=0
.param pd_level={pd_hold > 0 ? 1 : 0}
.param tstop={tramp+pd_hold+tsettle}

* SUPPLY AND DUT
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpd pd 0 dc 0 pwl(0 0 {tramp} {pd_level*vdd} {tramp+pd_hold+1n} {pd_level*vdd} {tramp+pd_hold+2n} 0)
xb vdd 0 vbn vbp vref pd bias_cgm

* GATE LOADS OF THE IP
cvbn vbn 0 15p
cvbp vbp 0 1p
cvref vref 0 0.2p

* IREF SENSE
* A unit sink copies vbn with its drain forced to v(vbn), so it carries exactly the current of the
* vbn diode with no device names needed. The source vmeas reads it.
edrain nsense 0 vbn 0 1
vmeas nsense ndrain 0
xsense ndrain vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=1

.tran {tstop/4000} {tstop} 0 {tstop/1000} uic

.control
op
let iop = i(vmeas)
set iop_a = $&iop
run
let last = length(time) - 1
let iend = i(vmeas)[last]
let iref_ua = 1e6 * iend
let iref_ratio = iend / $iop_a
* Rb (L = 11.2) and the leg sense resistor (L = 20) share one res_high_po width, so their ratio
* holds at every corner and v(xb.sen) over v(xb.src) gives the leg current over the core current.
let rb_over_rs = (378.3 + 317.17 * 11.2) / (378.3 + 317.17 * 20)
let leg_pct = 100 * abs(v(xb.sen)[last]) / v(xb.src)[last] * rb_over_rs
echo "iref_ratio = $&iref_ratio"
echo "iref_ua = $&iref_ua"
echo "leg_pct = $&leg_pct"
let iref_wave_ua = 1e6 * i(vmeas)
wrdata startup_wave.txt iref_wave_ua v(vdd)
.endc
.end
