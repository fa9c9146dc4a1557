* The cells of bench startup
* bias_cgm
.subckt bias_cgm vdd vss vbn vbp vref
.ends
