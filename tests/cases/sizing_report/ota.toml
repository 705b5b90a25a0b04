# ----------------------------------------------------------------------
# ota.toml   Hand-written part of a block file for the sizing report
# ----------------------------------------------------------------------

# The tests add the generated choice section with search.write_choice
# into a copy of this file.
limits = "signoff/ota.limits.toml"
kit    = "sky130A"

[groups]
input  = ["M1"]
load   = ["M3", "M5", "M6"]
mirror = ["M7", "M8"]
tail   = ["M9", "M10"]
