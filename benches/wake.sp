* Oveline wake: wake-up from power-down with the offset loop holding a correction
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.param gsel=1
* wake_case 0 powers down from the settled state for 20 us. Cases 1 and 2 start in power-down
* with the integrator node ota at 0 V or at vdd, its reachable ends after a long power-down.
.param wake_case=0
.param ota_start={wake_case == 2 ? vdd : 0}

* TIMING
.param t_down={wake_case == 0 ? 1u : 50n}
.param t_fall={wake_case == 0 ? 21u : 100n}
.param window=80u
.param t_toggle={t_fall+window}
.param t_stop={wake_case == 0 ? t_toggle+25u : t_fall+window}
.param pd_start={wake_case == 0 ? 0 : 1}
.csparam t_fall=t_fall
.csparam window=window
.csparam t_toggle=t_toggle
.csparam wake_case=wake_case
.csparam vdd_v=vdd
.csparam gsel_run=gsel
.csparam t_stop=t_stop
.csparam ota_start=ota_start

* SUPPLY, MODE PINS AND SOURCE
* A TIA's output offset of 10 mV keeps the loop holding a real correction. gsel changes
* once, after the wake-up window of case 0.
vdd vdd 0 {vdd}
vgsel gsel 0 dc {gsel*vdd} pwl(0 {gsel*vdd} {t_toggle} {gsel*vdd} {t_toggle+1n} {(1-gsel)*vdd})
vpd pd 0 dc {pd_start*vdd} pwl(0 {pd_start*vdd} {t_down} {pd_start*vdd} {t_down+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
vcm cm 0 1.2
rsp cm sp 50
rsn cm sn 50
vop sp inp 5m
von inn sn 5m

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f
.ic v(xdut.xcore.xint.ota)={ota_start}

* BIAS COPY
* A unit sink on vbn with its drain held at vbn carries the bias unit current.
edrain nsense 0 xdut.xcore.vbn 0 1
vmeas nsense ndrain 0
xsense ndrain xdut.xcore.vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=1 ad=3.625 as=3.625 pd=13.08
+ ps=13.08

.control
save outp outn vmeas#branch xdut.xcore.xint.ota xdut.xcore.ctl pd

* SETTLED STATES
* With pd low, in the run's gain setting and in the other one for the toggle. Each op makes a
* new plot, so the values are carried as variables. Cases 1 and 2 start in power-down, so pd
* is held low here; the reset before the transient restores every source.
alter vpd dc = 0
op
let vd_now = v(outp) - v(outn)
let cm_now = (v(outp) + v(outn)) / 2
let ib_now = vmeas#branch
let ota_now = v(xdut.xcore.xint.ota)
set vd_settled = "$&vd_now"
set cm_settled = "$&cm_now"
set ib_settled = "$&ib_now"
set ota_settled = "$&ota_now"
alter vgsel dc = $&vdd_v * (1 - gsel_run)
op
let vd_now = v(outp) - v(outn)
set vd_other = "$&vd_now"
let vd_settled_mv = 1e3 * $vd_settled
let ib_settled_ua = 1e6 * $ib_settled
echo "vd_settled_mv = $&vd_settled_mv"
echo "ib_settled_ua = $&ib_settled_ua"
echo "ota_settled_v = $ota_settled"

* Case 0 holds ota where the loop left it.
if wake_case = 0
  alterparam ota_start = $ota_settled
end
reset
tran 5n $&t_stop 0 20n

* WAKE-UP
* Settled means the bias copy within 5% of its DC value, the output difference within 5 mV and
* the output common mode within 10 mV, so that an amplifier left off (both outputs near vdd,
* their difference near zero) stays unsettled. The time is that of the sample after the last
* one outside the band in the window; a run still outside at the window's end gives the whole
* window.
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let ib = vmeas#branch
let index = vector(length(time))
let inside = (time ge t_fall) * (time le t_fall + window)
let vd_off = abs(vd - ($vd_settled)) gt 5m
let cm_off = abs(cm - ($cm_settled)) gt 10m
let ib_off = abs(ib / ($ib_settled) - 1) gt 0.05
let out_of_band = (vd_off + cm_off + ib_off) gt 0
let last_bad = vecmax(inside * out_of_band * index)
let last_inside = vecmax(inside * index)
if last_bad = 0
  let wake_us = 0
else
  if last_bad >= last_inside
    let wake_us = 1e6 * window
  else
    let wake_us = 1e6 * (time[last_bad + 1] - t_fall)
  end
end

* Cases 1 and 2 count only if ota still sits at its forced end when pd falls.
let ota = v(xdut.xcore.xint.ota)
meas tran ota_fall find ota at=$&t_fall
let ota_forced_ok = 1
if wake_case > 0
  if abs(ota_fall - ota_start) > 0.02
    let ota_forced_ok = 0
  end
end
if ota_forced_ok = 1
  echo "wake_us = $&wake_us"
else
  echo "ota was not held at its forced end when pd fell, so the run gives no wake_us"
end

* BIAS AND LEVELS
meas tran ib_20us find ib at=$&t_fall+20u
let wake_bias = ib_20us / ($ib_settled)
echo "wake_bias = $&wake_bias"
meas tran vout_pd_v find cm at=$&t_fall
let ota_hold_mv = 1e3 * (ota_fall - ($ota_settled))
let ota_end_mv = 1e3 * (ota[last_inside] - ($ota_settled))
echo "ota_hold_mv = $&ota_hold_mv"
echo "ota_end_mv = $&ota_end_mv"

* GAIN TOGGLE
if wake_case = 0
  let after_toggle = time ge t_toggle
  let off_band = abs(vd - ($vd_other)) gt 5m
  let last_off = vecmax(after_toggle * off_band * index)
  let last_sample = length(time) - 1
  if last_off >= last_sample
    let gsel_settle_us = 1e6 * (time[last_sample] - t_toggle)
  else
    let gsel_settle_us = 1e6 * (time[last_off + 1] - t_toggle)
  end
  echo "gsel_settle_us = $&gsel_settle_us"
end
let vd_mv = 1e3 * vd
let ib_ua = 1e6 * ib
let cm_mv = 1e3 * cm
wrdata wake_wave.txt vd_mv ib_ua ota v(pd) cm_mv
.endc
.end
