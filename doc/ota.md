# ota: conventional symmetrical OTA

## 1 Function

The `ota` cell is the column CDS amplifier of the first release. It is a conventional symmetrical OTA in `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, with an nfet input pair, pfet diode loads, pfet output mirrors of ratio S = 2, an nfet output mirror and an nfet tail source biased from an external reference current. The topology and the device names are those of the architecture plan, section 3.4, and the performance model is that of thesis Table 5.5 with the gain corrected as in design review R2.

The block is meant for a capacitive CDS stage that drives a 1 pF load, with the non-inverting input held at a fixed 0.9 V reference. Both inputs then rest at 0.9 V and only the output moves, which is the condition under which every row of the specification is judged. The block can also be used as a unity-gain follower, but only for inputs inside the range of section 6.1, which is much narrower than the output swing.

The cell is a first cut sized by hand calculation (section 4). The geometric program re-sizes it in a later issue.

## 2 Ports

The cell has the ports below. The symbol is `xschem/ota.sym` and the port order of the netlist and the LEF is the order of the table.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground and substrate |
| INP | input | non-inverting input, gate of M2 |
| INN | input | inverting input, gate of M1 |
| OUT | output | single-ended output |
| IBIAS | input | reference current into the diode M10 |

## 3 Operating conditions

The specification's conditions and the bias that the benches apply are listed below.

| condition | value |
|---|---|
| supply | 1.62 V, 1.8 V, 1.98 V |
| temperature | -20 °C, 27 °C, 85 °C |
| process | tt, ss, ff, sf, fs |
| input common mode | 0.9 V at both inputs (section 6.1 for a follower) |
| load | 1 pF |
| reference current IBIAS | 5 uA, from an ideal source fed by VDD |

## 4 First-cut sizing

### 4.1 Devices

The schematic carries the sizes below. W is the total width of all fingers, and the schematic draws each device as nf single-finger instances of W/nf (section 3 of `doc/models.md` gives the reason).

| device | type | role | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| M1, M2 | nfet | input pair | 20 | 1 | 4 |
| M3, M4 | pfet | diode loads | 4 | 0.7 | 2 |
| M5, M6 | pfet | output mirrors | 8 | 0.7 | 4 |
| M7, M8 | nfet | output mirror, M8 diode | 8 | 1.5 | 4 |
| M9 | nfet | tail source | 8 | 1 | 2 |
| M10 | nfet | bias diode | 4 | 1 | 1 |

### 4.2 Hand calculation

The device quantities in this section were read from single-device ngspice operating points of the kit's models (`combined/sky130.lib.spice`) at the corners named. That survey was a hand run and its deck is not committed. The worst corner of each step is the one named in the step.

1. Currents. M9 is twice M10, so the tail carries 10 uA and each input device I1 = 5 uA. With S = 2 each output branch carries 10 uA. The supply current is 5 + 10 + 2 × 10 = 35 uA against the limit of 60 uA.
2. Unity-gain frequency, at ss and 85 °C. The input pair runs at 0.25 uA per square, where gm/Id of the nfet is about 18 V⁻¹, so gm1 is about 90 uS and S·gm1 about 180 uS. With Cout of about 1.05 pF the gain-bandwidth product is 180 uS / (2π × 1.05 pF) = 27.3 MHz. The non-dominant poles take about 7 % off (design review R3), which leaves about 25 MHz against the 20 MHz limit.
3. DC gain, at ss and 85 °C. The gain is (gm1/gm3)·gm6/(gds6 + gds7) = (gm1/I1)/(λ6 + λ7), with λ = gds/Id. The pfet at L = 0.7 um gives λ6 of about 0.065 V⁻¹ and the nfet at L = 1.5 um gives λ7 of about 0.085 V⁻¹, so the gain is 18/0.15 = 120, or 41.6 dB against 40 dB. Short pfet lengths are kept for the phase margin of step 4, and the gain is taken from the longer M7.
4. Phase margin, at ff and -20 °C where the unity-gain frequency is highest (about 30 MHz). The mirror pole at n1 is gm3/(2π·Ca), with gm3 of about 55 uS and Ca = (1 + S)·Cgg3 + Cdb1 + Cdb3 of about 50 fF, which puts it near 175 MHz. The pole at n3 is gm8/(2π·Cc), with gm8 of about 140 uS and Cc of about 140 fF, near 159 MHz, and the half of the signal that bypasses it places a zero at twice that frequency. The shift is atan(30/175) + atan(30/159) - atan(30/318) = 9.7° + 10.7° - 5.4° = 15.0°, for a phase margin of about 75° against 60°. This estimate leaves out the load of M1's gate on OUT and the feed-forward through the gate-drain capacitances, and the extracted layout reads about 9° less (section 5).
5. Headroom, at ss, -20 °C and 1.62 V. Vsg3 is about 1.19 V, so n1 sits at 0.43 V. Vgs1 is about 0.66 V at the 0.9 V common mode, so the tail node sits at 0.24 V. M1 keeps Vds1 of 0.19 V, twice its weak-inversion saturation voltage, and M9 keeps 0.24 V against a vdsat of about 0.09 V.
6. Output swing, at 1.62 V and 85 °C. The swing row ends the span where the open-loop gain falls to the 40 dB of the dc_gain row. The peak gain there is only about 43.6 dB, so each output device may lose little of its output resistance before the span ends, and in the sign-off run of section 5 this happened with about 0.33 V across M7 and 0.35 V across M6, roughly 0.2 V above their vdsat of about 0.12 and 0.15 V. The span is then about 1.62 - 0.35 - 0.33 = 0.94 V against 0.9 V. This margin is small and is the first thing that the program must widen.
7. Offset, at tt and 1.62 V. An 80-sample mismatch run of single devices of the four matched sizes (a hand run, deck not committed) gave A_VT of about 4.8 mV·um for the nfet and 8 mV·um for the pfet. Referred to the input, the pairs give 1.05 mV (M1/M2), 2.6 mV (M3/M4, scaled by gm3/gm1 = 0.52), 1.7 mV (M5/M6) and 1.0 mV (M7/M8, scaled by gm7/(S·gm1) = 0.71), so sigma is 3.4 mV and three sigma 10.3 mV. The systematic term ΔV·(gds6 + gds7)/(S·gm1), with ΔV of about 0.25 V between each mirror's diode and output, adds about 1.3 mV of positive V(INP) - V(OUT), for about 11.6 mV against the 15 mV limit.

8. Step settling, at tt and 1.8 V. In a run of the loop and step benches on the schematic of commit 0209469, the loop bench gives a crossover of 28.8 MHz and a phase margin of 70.7°. A two-pole loop with the same crossover and margin, whose second pole then lies at 2.86 times the crossover, settles to 0.1 % in 27.4 ns, and the step bench reads 24.8 ns (`tests/test_step.py` holds the two within 25 %). A 100 mV step does not fully slew the block, whose slew limit is S·I_tail/CL, about 18.5 V/us at the 9.2 uA that the tail carries in that run. The 10 to 90 % slope that the bench prints as slew_vus is 8.6 V/us, which the same two-pole loop with a tanh-limited input pair reproduces within 2 %.

## 5 Sign-off results

The tables of this section are written by `make results` from the sign-off run that they name. Every bench runs on the layout extracted with wire resistance (`parasitics = "rc"`). A first sign-off with M7 and M8 at W = 12 um and L = 2 um (signoff 1.6c run of signoff/ota.toml on the sources of commit dc8fde5) met every binding row but read only 62.7° of phase margin at ss, -20 °C and 1.62 V. The shorter and narrower M7 and M8 of section 4.1 move the n3 pole up.

<!-- results begin: written by python -m gwaith_posy.results from the run named below; do not edit -->

The figures below come from the signoff 1.6c run of signoff/ota.toml on commit 659a56d, verdict PASS. They were simulated on the extracted layout.

Table 5.1 gives the worst figure of each binding row with its place, and of each stretch row that was measured, which gates nothing.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| dc_gain | at least 40 | 43.52 | dB | ff_1v62_hot | met |
| gbw | at least 20 | 26.31 | MHz | ss_1v62_hot | met |
| phase_margin | at least 60 | 65.91 | deg | ss_1v62_cold | met |
| supply_current | at most 60 | 34.02 | uA | sf_1v98_hot | met |
| offset_3sigma | at most 15 | 11.15 | mV | tt vdd=1.62, 3sigma of 40 samples | met |
| output_swing | at least 0.9 | 0.9407 | V | sf_1v62_hot vdd=1.62 | met |
| area | at most 10000 | 773.4 | um2 | the bounding box of ota | met (stretch) |
| settling_time | at most 55 | 30.67 | ns | ss_1v62_hot | met (stretch) |

Table 5.2 gives every figure of the rows judged at each corner, stretch rows included. A blank cell is a corner that the row does not name, and a starred figure misses its limit. Row output_swing is simulated at vdd = 1.62 at every corner that it names.

| corner | dc_gain (dB) | gbw (MHz) | phase_margin (deg) | supply_current (uA) | output_swing (V) | settling_time (ns) |
|---|---|---|---|---|---|---|
| tt | 44.88 | 29.96 | 66.74 | 33.3 | 1.021 | 27.34 |
| tt_1v62_cold | 44.53 | 32.24 | 66.28 | 32.74 | 1.073 | 25.66 |
| tt_1v62_hot | 43.63 | 26.58 | 67.5 | 33.55 | 0.9435 | 30.29 |
| tt_1v98_cold | 45.56 | 32.89 | 66.32 | 33.03 |  | 25.24 |
| tt_1v98_hot | 44.82 | 27.03 | 67.43 | 33.83 |  | 29.85 |
| ss_1v62_cold | 44.64 | 31.91 | 65.91 | 32.59 | 1.074 | 25.95 |
| ss_1v62_hot | 43.73 | 26.31 | 67.16 | 33.41 | 0.9452 | 30.67 |
| ss_1v98_cold | 45.68 | 32.57 | 65.98 | 32.87 |  | 25.53 |
| ss_1v98_hot | 44.93 | 26.76 | 67.12 | 33.68 |  | 30.22 |
| ff_1v62_cold | 44.41 | 32.56 | 66.67 | 32.88 | 1.071 | 25.37 |
| ff_1v62_hot | 43.52 | 26.85 | 67.85 | 33.68 | 0.9411 | 29.89 |
| ff_1v98_cold | 45.44 | 33.21 | 66.67 | 33.19 |  | 24.96 |
| ff_1v98_hot | 44.7 | 27.29 | 67.75 | 33.97 |  | 29.46 |
| sf_1v62_cold | 44.38 | 31.94 | 66.18 | 32.97 | 1.064 | 26.63 |
| sf_1v62_hot | 43.6 | 26.71 | 67.64 | 33.73 | 0.9407 | 30 |
| sf_1v98_cold | 45.59 | 33.25 | 66.5 | 33.27 |  | 24.91 |
| sf_1v98_hot | 44.84 | 27.3 | 67.59 | 34.02 |  | 29.47 |
| fs_1v62_cold | 44.55 | 32.01 | 66.17 | 32.48 | 1.075 | 25.99 |
| fs_1v62_hot | 43.62 | 26.35 | 67.35 | 33.34 | 0.9443 | 30.66 |
| fs_1v98_cold | 45.54 | 32.51 | 66.17 | 32.78 |  | 25.62 |
| fs_1v98_hot | 44.79 | 26.74 | 67.29 | 33.63 |  | 30.24 |

Table 5.3 gives the rows judged on a statistic of mismatch samples. For a 3sigma row the two values are the mean less and plus three sigma.

| row | where | values | limit | status |
|---|---|---|---|---|
| offset_3sigma | tt vdd=1.62, 3sigma of 40 samples | -8.963, 11.15 mV | at most 15 | met |

<!-- results end -->

The offset row is judged on 40 samples in every sign-off. `make mc` runs the same bench on 500 fixed-seed samples outside CI, on the extracted layout at tt and 1.62 V, and writes the table below.

<!-- monte carlo begin: written by python -m gwaith_posy.montecarlo from the run named below; do not edit -->

Table 5.4 gives the offset over 500 mismatch samples at tt and 1.62 V, from the signoff 1.6c sim of bench offset on commit 89e96ad on the extracted layout. Sigma is the sample standard deviation.

| figure | value (mV) |
|---|---|
| mean | +1.346 |
| sigma | 3.351 |
| mean - 3 sigma | -8.707 |
| mean + 3 sigma | +11.400 |

<!-- monte carlo end -->

The step bench runs at every corner of every sign-off for the stretch row settling_time, and also prints the 10 to 90 % slope of the output. As section 4.2 notes, a 100 mV step does not fully slew the block, so the slope is not the slew limit.

<!-- step begin: written by python -m gwaith_posy.results from the run named below; do not edit -->

Table 5.5 gives both figures of the step bench at each corner, from the signoff 1.6c run of signoff/ota.toml on commit 659a56d, verdict PASS, simulated on the extracted layout. The longest settling time is 30.67 ns at ss_1v62_hot, and the least slope 7.834 V/us at ss_1v62_hot.

| corner | settle_ns (ns) | slew_vus (V/us) |
|---|---|---|
| tt | 27.34 | 8.601 |
| tt_1v62_cold | 25.66 | 8.993 |
| tt_1v62_hot | 30.29 | 7.88 |
| tt_1v98_cold | 25.24 | 9.15 |
| tt_1v98_hot | 29.85 | 8.019 |
| ss_1v62_cold | 25.95 | 8.941 |
| ss_1v62_hot | 30.67 | 7.834 |
| ss_1v98_cold | 25.53 | 9.097 |
| ss_1v98_hot | 30.22 | 7.97 |
| ff_1v62_cold | 25.37 | 9.042 |
| ff_1v62_hot | 29.89 | 7.926 |
| ff_1v98_cold | 24.96 | 9.202 |
| ff_1v98_hot | 29.46 | 8.068 |
| sf_1v62_cold | 26.63 | 8.863 |
| sf_1v62_hot | 30 | 7.916 |
| sf_1v98_cold | 24.91 | 9.213 |
| sf_1v98_hot | 29.47 | 8.074 |
| fs_1v62_cold | 25.99 | 8.936 |
| fs_1v62_hot | 30.66 | 7.834 |
| fs_1v98_cold | 25.62 | 9.086 |
| fs_1v98_hot | 30.24 | 7.964 |

<!-- step end -->

The first cut misses the stretch row input_noise at every corner, and its noise bench is not built yet, so no figure is given. The stretch rows psrr and mc_yield have no bench yet and are not measured. signoff gates nothing on a stretch row, and their benches stand in `signoff/pending`.

## 6 Special cases

### 6.1 Use as a follower

With OUT tied to INN, the input level sets the common mode of the pair. At low levels the tail device M9 is squeezed into triode and the crossover falls with the tail current. At high levels the input pair itself leaves saturation and the loop gain collapses. The icmr bench finds, at each corner, the lowest and highest input levels at which the follower's loop gain still meets the dc_gain, gbw and phase_margin rows (40 dB at 10 Hz, a crossover of at least 20 MHz and at least 60° of margin). The specification sets no input range, so no row uses the bench and `signoff run` leaves it out. `make icmr` runs it outside CI through `signoff sim` on the extracted layout, at the eleven corners of the output_swing row and 1.62 V, and writes the table below.

<!-- input range begin: written by python -m gwaith_posy.inputrange from the run named below; do not edit -->

Table 6.1 gives the input range of the follower at 1.62 V, from the signoff 1.6c sim of bench icmr on commit 627e284 on the extracted layout. Each edge is the outermost level found to meet the three rows, and the row beside it is the one missed just outside.

| corner | low (V) | limited by | high (V) | limited by | span (V) |
|---|---|---|---|---|---|
| tt | 0.645 | gbw | 1.128 | gbw | 0.483 |
| tt_1v62_cold | 0.656 | gbw | 1.094 | gbw | 0.438 |
| tt_1v62_hot | 0.642 | gbw | 1.169 | gbw | 0.527 |
| ss_1v62_cold | 0.673 | gbw | 1.091 | gbw | 0.419 |
| ss_1v62_hot | 0.661 | gbw | 1.162 | gbw | 0.501 |
| ff_1v62_cold | 0.637 | gbw | 1.099 | dc_gain | 0.461 |
| ff_1v62_hot | 0.623 | gbw | 1.174 | dc_gain | 0.550 |
| sf_1v62_cold | 0.628 | gbw | 1.004 | gbw | 0.376 |
| sf_1v62_hot | 0.612 | gbw | 1.079 | gbw | 0.468 |
| fs_1v62_cold | 0.684 | gbw | 1.179 | dc_gain | 0.494 |
| fs_1v62_hot | 0.673 | gbw | 1.234 | dc_gain | 0.562 |

The range common to every corner is 0.684 V (fs_1v62_cold) to 1.004 V (sf_1v62_cold).

<!-- input range end -->

A follower must therefore keep its input well inside the range common to every corner, and at 1.62 V that range is narrow. The output swing of section 5 applies only to the CDS use of section 1.

### 6.2 Crossings

The plan asks for each block's shortest bench to be run at the crossings that the specification's ranges allow, namely ss at -20 °C and 1.62 V, ff at 85 °C and 1.62 V, and ss at 85 °C and 1.98 V. All three are corners of the specification itself (ss_1v62_cold, ff_1v62_hot and ss_1v98_hot), so every bench runs there in each sign-off and Table 5.2 holds their figures. The block meets every binding row at all three.

### 6.3 Faults

The planted faults of the specification that this cut carries are listed below. The flipped-exponent fault needs the fitted models and the prediction check, and stands in `signoff/pending` until they exist.

| fault | patch | must fail |
|---|---|---|
| halved tail | `tests/faults/halved_tail.patch`, M9 from two fingers to one at 4 um | spec row gbw |
| crossed input gates | `tests/faults/crossed_input_gates.patch`, M1 and M2 gates swapped in the layout generator | lvs |
