# ----------------------------------------------------------------------
# own_typical.limits.toml   A designer's own OTA limits at one condition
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
min    = 12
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
