* ----------------------------------------------------------------------
* ota_icmr_short_margin.spice   Input-range stand-in 0.1 degree short of phase_margin
* ----------------------------------------------------------------------

* The first stage drives c1 with gm and is loaded by gm0 / gain, so its
* DC gain is gain * gm / gm0 and its unity-gain frequency about
* gm / (2 pi c1). The second stage has unity DC gain and a pole at
* pole2 against the benches' 1 pF load. Each of gm, gain and pole2 keeps
* its flat value while INP lies between low and high, falls by the
* share per volt named *_low or *_high beyond them, and never falls
* below 1 % of the flat value. Only INP sets the shares, and the
* benches hold INP at AC ground, so the loop gain has no term from them.
*
* At 0.9 V the loop gain is 40.1 dB at 10 Hz and crosses 0 dB at
* 20.1 MHz with 59.9 degrees of margin.
.subckt ota VDD VSS INP INN OUT IBIAS
.param gbw_mhz = 23.392  gain_db = 40.1  pole2_mhz = 33.773  low = 0.7  high = 1.1
.param gm_low = 2  gm_high = 2  gain_low = 0  gain_high = 0  pole2_low = 0  pole2_high = 0
.param c1 = 1e-12  cload = 1e-12
.param gm0   = {8 * atan(1) * gbw_mhz * 1e6 * c1}
.param gain0 = {pow(10, gain_db / 20)}
.param g2    = {8 * atan(1) * pole2_mhz * 1e6 * cload}

* bias branch
Vbias   IBIAS VSS 0

* first stage
Vref    ref VSS 0.9
Bgm     ref mid I = gm0 * max(0.01, 1 - gm_low * max(0, low - V(INP)) - gm_high * max(0, V(INP) - high)) * V(INP, INN)
Bload   mid ref I = gm0 / (gain0 * max(0.01, 1 - gain_low * max(0, low - V(INP)) - gain_high * max(0, V(INP) - high))) * V(mid, ref)
C1      mid ref {c1}

* second stage
Bdrive  ref OUT I = g2 * max(0.01, 1 - pole2_low * max(0, low - V(INP)) - pole2_high * max(0, V(INP) - high)) * V(mid, ref)
Bout    OUT ref I = g2 * max(0.01, 1 - pole2_low * max(0, low - V(INP)) - pole2_high * max(0, V(INP) - high)) * V(OUT, ref)
.ends
