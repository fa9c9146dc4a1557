* Oveline: the core with its offset loop closed.
.subckt oveline vdd vss inp inn outp outn gsel pd
xcore vdd vss inp inn outp outn ctl ctl gsel pd oveline_core
.ends oveline
