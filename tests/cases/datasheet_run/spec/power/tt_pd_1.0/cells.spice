* The cells of bench ac
* gain_stage, extracted by Magic
.subckt gain_stage vss inp inn outp outn lp ln vbn
.ends
* bias_cgm
.subckt bias_cgm vdd vss vbn vbp vref
.ends
