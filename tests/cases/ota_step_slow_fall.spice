* ----------------------------------------------------------------------
* ota_step_slow_fall.spice   Clipped stand-in, 8 V/us rising and 4 V/us falling
* ----------------------------------------------------------------------

* The output current is gm V(INP, INN) clipped at the slew currents, so
* that each edge ramps at its slew rate until the error has fallen to
* slew * tau, 8 mV at most, and then settles as exp(-t / tau). The whole
* 10-90 % span of a 100 mV step therefore lies on the ramp.
.subckt ota VDD VSS INP INN OUT IBIAS
.param slew_up_vus = 8  slew_down_vus = 4  tau_ns = 1  gain = 1e6  cload = 1p
.param gm           = {cload / (tau_ns * 1e-9)}
.param current_up   = {slew_up_vus * 1e6 * cload}
.param current_down = {slew_down_vus * 1e6 * cload}

* bias branch
Vbias   IBIAS VSS 0

* clipped stage
Vref    ref VSS 0.9
Bstage  ref OUT I = min(max(gm * V(INP, INN), -current_down), current_up)
Rout    OUT ref {gain / gm}
.ends
