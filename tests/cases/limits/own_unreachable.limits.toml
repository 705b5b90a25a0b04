# ----------------------------------------------------------------------
# own_unreachable.limits.toml   Own OTA limits with a gbw out of reach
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
min    = 38
unit   = "dB"

[[spec]]
name   = "gbw"
figure = "ac.gbw_mhz"
min    = 400
unit   = "MHz"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "supply_current"
figure = "ac.idd_ua"
max    = 40
unit   = "uA"

[[spec]]
name      = "offset_3sigma"
figure    = "offset.vos_mv"
max       = 20
unit      = "mV"
samples   = 40
statistic = "3sigma"

[[spec]]
name   = "output_swing"
figure = "swing.swing_v"
min    = 1.0
unit   = "V"
