# ----------------------------------------------------------------------
# garbled.limits.toml   Limits file cut off inside a spec row
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "dc_gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB
