* ----------------------------------------------------------------------
* ota_limiter_short.spice   Limiter stand-in with a 0.899 V output span
* ----------------------------------------------------------------------

* Each side of the transfer is a tanh with its own slope. Each side's
* edge lies where its gain has fallen to 100 V/V, the 40 dB of the dc_gain
* row, swing_low below or swing_high above 0.9 V, so that the span is
* swing_low + swing_high.
.subckt ota VDD VSS INP INN OUT IBIAS
.param swing_low = 0.4495  swing_high = 0.4495  slope_low = 200  slope_high = 200
.param edge       = 100
.param reach_low  = {swing_low / sqrt(1 - edge / slope_low)}
.param reach_high = {swing_high / sqrt(1 - edge / slope_high)}

* bias branch
Vbias   IBIAS VSS 0

* limiter
Bout    OUT VSS V = 0.9 + (V(INP, INN) < 0
+       ? reach_low * tanh(slope_low * V(INP, INN) / reach_low)
+       : reach_high * tanh(slope_high * V(INP, INN) / reach_high))
.ends
