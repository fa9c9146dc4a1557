* Oveline thd: 250 MHz at 400 mVppd differential output
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.param gsel=1
.param pd=0
.param fsig=250e6
.param drive_start={0.02*(2-gsel)}
.csparam drive_start = drive_start

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
vin vd 0 dc 0 sin(0 1 {fsig})
ep sp cm vd 0 {drive_start}
en sn cm vd 0 {-drive_start}
rsp sp inp 50
rsn sn inn 50

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

.control
save outp outn
let drive = drive_start
let count = 0
let swing = 0

* DRIVE ITERATION
* Eight periods, the last four analysed on a 64-point grid. The drive is scaled by the
* fundamental measured at the output until it is within 0.1% of 400 mVppd.
while count < 8
  alter @ep[gain] = drive
  alter @en[gain] = -drive
  tran 62.5p 31.9375n 16n 5p
  linearize
  let od = v(outp) - v(outn)
  let phase = 2*pi*250e6*time
  let re = 2*mean(od*cos(phase))
  let im = 2*mean(od*sin(phase))
  let swing = 2*sqrt(re^2 + im^2)
  let error = abs(swing/0.4 - 1)
  echo iteration $&count swing $&swing drive $&drive
  if error < 0.001
    break
  end
  let drive = drive*0.4/swing
  let count = count + 1
end

wrdata thd_wave.txt od
.endc
.end
