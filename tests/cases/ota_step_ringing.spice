* ----------------------------------------------------------------------
* ota_step_ringing.spice   Two-pole stand-in with 2 degrees margin
* ----------------------------------------------------------------------

* The poles are placed as in ota_two_pole.spice. With 2 degrees of margin
* the closed loop rings near 30 MHz and decays with a time constant of
* 0.3 us, so that a step needs about 2 us to settle to 0.1 %.
.subckt ota VDD VSS INP INN OUT IBIAS
.param pm_deg = 2  unity_mhz = 30  cload = 1p
.param first  = {tan(89 * atan(1) / 45)}
.param second = {tan((91 - pm_deg) * atan(1) / 45)}
.param gain   = {sqrt((1 + first * first) * (1 + second * second))}
.param pole1  = {unity_mhz * 1e6 / first}
.param pole2  = {unity_mhz * 1e6 / second}
.param r1     = 1meg
.param r2     = {1 / (8 * atan(1) * pole2 * cload)}

* bias branch
Vbias   IBIAS VSS 0

* first stage carries the DC gain
Vref    ref VSS 0.9
G1      ref mid INP INN {gain / r1}
R1      mid ref {r1}
C1      mid ref {1 / (8 * atan(1) * pole1 * r1)}

* second stage has unity DC gain
G2      ref OUT mid ref {1 / r2}
R2      OUT ref {r2}
.ends
