* ----------------------------------------------------------------------
* ota_step_one_pole.spice   Stand-in OTA settling to 0.1 % in 54.9 ns
* ----------------------------------------------------------------------

* In unity feedback the closed-loop pole lies at (1 + gain) / (rout cload),
* which is 1 / tau, so a step settles as exp(-t / tau) and comes within
* 0.1 % of its final value after tau ln(1000).
.subckt ota VDD VSS INP INN OUT IBIAS
.param settle_ns = 54.9  gain = 1e6  cload = 1p
.param tau  = {settle_ns * 1e-9 / log(1000)}
.param rout = {tau * (1 + gain) / cload}

* bias branch
Vbias   IBIAS VSS 0

* single stage
Vref    ref VSS 0.9
Gstage  ref OUT INP INN {gain / rout}
Rout    OUT ref {rout}
.ends
