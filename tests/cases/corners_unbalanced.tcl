# Budget inputs, read as data by budget.tcl (one "key value" or "corner NAME {fields}" a line)

# WHOLE AMPLIFIER
stage_db       8.0
buffer_db     -2.0
buffer_ghz     8.0
buffer_hd3_dbc -55
coil_nh        8.80
hpf_khz        70
swing_mvppd    400
ota_sigma_mv   1.5
ota_mean_mv    2.0

# CORNERS
# scale is the bias I*R factor of the constant-gm loop. rl_ohm carries the resistor corner
# (+-14%) and 514 ppm/K from 27 C, c_ff the node capacitance (+-8% with the passives).
corner tt      {scale 1.00 rl_ohm 600.0 c_ff 75.8 v_r 0.45}
corner ss_cold {scale 0.69 rl_ohm 660.4 c_ff 81.9 v_r 0.31
corner ss_hot  {scale 1.30 rl_ohm 709.7 c_ff 81.9 v_r 0.59}
corner ff_cold {scale 0.75 rl_ohm 498.2 c_ff 69.7 v_r 0.34}
