* ----------------------------------------------------------------------
* ota_step_late_fall.spice   Stand-in settling in 30 ns rising, 100.1 ns falling
* ----------------------------------------------------------------------

* The transconductance takes one of two values by the sign of V(INP, INN),
* so that each edge of a step settles as exp(-t / tau) with its own tau
* and comes within 0.1 % of its final value after tau ln(1000).
.subckt ota VDD VSS INP INN OUT IBIAS
.param settle_up_ns = 30  settle_down_ns = 100.1  rout = 1g  cload = 1p
.param gm_up   = {cload * log(1000) / (settle_up_ns * 1e-9) - 1 / rout}
.param gm_down = {cload * log(1000) / (settle_down_ns * 1e-9) - 1 / rout}

* bias branch
Vbias   IBIAS VSS 0

* split stage
Vref    ref VSS 0.9
Bstage  ref OUT I = V(INP, INN) * (V(INP, INN) > 0 ? gm_up : gm_down)
Rout    OUT ref {rout}
.ends
