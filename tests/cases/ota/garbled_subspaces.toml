# ----------------------------------------------------------------------
# garbled_subspaces.toml   Sub-space map cut off inside the I0 table
# ----------------------------------------------------------------------

held_out_lengths = [0.25, 0.7, 1.4, 2.8, 5.7]
finger_um = [0.42, 4]

[i0]
nfet_01v8 = 1.249225e-06
pfet_01v8 =
