* Oveline pam4: 200 seeded PAM4 symbols at 2 GBd, 400 mVppd outer-level spread
.include ../spice/coil.spice
.include ../spice/oveline_core.spice
.include ../spice/oveline.spice
.include pam4_source.inc
.param gsel=1
.param pd=0
* Drive start, twice as large at gsel low, where the gain is 6 dB lower
.param ampl={0.037*(2-gsel)}
.csparam ampl_start = ampl

* SUPPLY AND SOURCE
* The pattern starts at zero differential input, so the operating point and the offset loop
* settle on a balanced input before the preamble.
vdd vdd 0 {vdd}
vgsel gsel 0 {gsel*vdd}
vpd pd 0 {pd*vdd}
vcm cm 0 1.2
xsrc srcp srcn cm pam4_source
rsp srcp inp 50
rsn srcn inn 50

* DUT AND LOAD
xdut vdd 0 inp inn outp outn gsel pd oveline
clp outp 0 150f
cln outn 0 150f

.control
save outp outn
.include pam4_symbols.ctl
let drive = ampl_start
let count = 0

* DRIVE ITERATION
* The outer-level spread is the mean of the top-level samples minus the mean of the bottom-level
* samples, taken at the phase (steps of 1/32 UI) where the smallest of the three eyes is widest.
while count < 8
  alterparam ampl = $&drive
  reset
  tran 15.625p $&pam4_stop 0 5p
  linearize
  let od = v(outp) - v(outn)
  let best = -1
  let spread = 0
  let phase = 0
  while phase < 32
    let top = 0
    let bottom = 0
    let low = vector(4) + 10
    let high = vector(4) - 10
    let k = 0
    while k < pam4_count
      let index = floor((pam4_t0 + k*pam4_ui)/15.625e-12 + 0.5) + phase
      let level = pam4_sym[k]
      let sample = od[index]
      if sample < low[level]
        let low[level] = sample
      end
      if sample > high[level]
        let high[level] = sample
      end
      if level = 3
        let top = top + sample
      end
      if level = 0
        let bottom = bottom + sample
      end
      let k = k + 1
    end
    let gaps = vector(3)
    let gaps[0] = low[1] - high[0]
    let gaps[1] = low[2] - high[1]
    let gaps[2] = low[3] - high[2]
    let eye = vecmin(gaps)
    if eye > best
      let best = eye
      let spread = (top - bottom)/50
    end
    let phase = phase + 1
  end
  let error = abs(spread/0.4 - 1)
  echo iteration $&count spread $&spread eye $&best drive $&drive
  if error < 0.002
    break
  end
  let drive = drive*0.4/spread
  let count = count + 1
end

wrdata pam4_wave.txt od
.endc
.end
