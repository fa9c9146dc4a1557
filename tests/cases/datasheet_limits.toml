kind = "models"
kit = "sky130"

[models]
no_liberty = "an amplifier with no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12.5
max = 15.5
unit = "dB"
about = "Low-frequency differential gain, at 10 MHz"

[[spec]]
name = "bw"
figure = "ac.bw_ghz"
min = 1.2
unit = "GHz"
about = "-3 dB bandwidth, against the 10 MHz gain"

[[spec]]
name = "gd_var"
figure = "ac.gd_var_pct"
max = 10
unit = "%"
about = "Group-delay variation from 100 MHz to 1 GHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -20
max = 20
samples = 30
statistic = "3sigma"
unit = "mV"
about = "Differential output offset, mean +/- 3 sigma of 30 mismatch samples"

[[spec]]
name = "startup_on"
figure = "startup.iref_ua"
min = 1
at = {tramp = [1e-6, 1e-3]}
unit = "uA"
about = "Bias current after a supply ramp from 0 V"

[[spec]]
name = "model_bw"
figure = "model.bw_err_pct"
max = 10
unit = "%"
about = "-3 dB bandwidth of the model against the transistors"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 300
unit = "uVrms"
stretch = true
about = "Input-referred noise, 1 MHz to 1.2 GHz"
