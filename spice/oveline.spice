* Oveline: the core with its offset loop closed.
.subckt oveline vdd vss inp inn outp outn
xcore vdd vss inp inn outp outn ctl ctl oveline_core
.ends oveline
