* ----------------------------------------------------------------------
* ota_step_gain_outside.spice   One-pole stand-in whose follower gain is 0.895
* ----------------------------------------------------------------------

* In unity feedback the closed-loop pole lies at (1 + gain) / (rout cload),
* which is 1 / tau, so a step settles as exp(-t / tau) and comes within
* 0.1 % of its final value after tau ln(1000).
* The output moves by gain / (1 + gain) of the 100 mV input step.
.subckt ota VDD VSS INP INN OUT IBIAS
.param settle_ns = 30  gain = 8.5  cload = 1p
.param tau  = {settle_ns * 1e-9 / log(1000)}
.param rout = {tau * (1 + gain) / cload}

* bias branch
Vbias   IBIAS VSS 0

* single stage
Vref    ref VSS 0.9
Gstage  ref OUT INP INN {gain / rout}
Rout    OUT ref {rout}
.ends
