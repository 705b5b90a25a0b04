# ----------------------------------------------------------------------
# limits.toml   Rows of a made-up block for the results tests
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -20

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB"

[[spec]]
name   = "current"
figure = "ac.idd_ua"
max    = 60
unit   = "uA"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 15
unit      = "mV"
samples   = 40
statistic = "3sigma"

[[spec]]
name    = "noise"
figure  = "noise.vn_nv"
max     = 30
unit    = "nV/rtHz"
stretch = true

[[spec]]
name    = "settle"
figure  = "step.settle_ns"
max     = 55
unit    = "ns"
stretch = true

[[spec]]
name    = "area"
figure  = "block.area_um2"
max     = 10000
unit    = "um2"
stretch = true
