* ----------------------------------------------------------------------
* ota_limiter_low_gain.spice   Limiter stand-in peaking just under 40 dB
* ----------------------------------------------------------------------

* A tanh whose slope of 99 V/V at the common mode stays under the 100 V/V
* of the dc_gain row, so that the transfer has a peak but no span.
.subckt ota VDD VSS INP INN OUT IBIAS
.param slope = 99  reach = 0.6

* bias branch
Vbias   IBIAS VSS 0

* limiter
Bout    OUT VSS V = 0.9 + reach * tanh(slope * V(INP, INN) / reach)
.ends
