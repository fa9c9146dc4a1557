include = "tests/cases/datasheet_limits.toml"

[spice]
init = ["set num_threads=1"]
include = ["build/netlist/bias_cgm.spice"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "model"
command = "tclsh model/fit.tcl"
cell = "gain_stage"

[[spec]]
name = "tail_headroom"
figure = "ac.tail1_margin_v"
min = 0.05
unit = "V"
about = "Stage-1 tail Vds over its Vdsat"

[[spec]]
name = "pd_current"
figure = "power.supply_ua"
max = 5
unit = "uA"
at = {pd = 1}
about = "Current in power-down"
