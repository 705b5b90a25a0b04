# Device models

## 1 Design

The programs see `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only through max-monomial models, one per quantity and sub-space, fitted from ngspice sweeps at the typical corner (tt, 27 °C) and the ten extreme process and temperature pairs. A sub-space is a box in channel length and inversion coefficient (`models/subspaces.toml`). Each model is the maximum of up to 12 monomials in the variables of the table below, fitted by the constrained least-squares partition algorithm of thesis section 3.1 ("Low Power Design Methodologies in Analog Blocks of CMOS Image Sensors").

Every model is of one finger, swept as one kit instance with nf = 1. A device of N fingers is N such instances in parallel, and its value is the finger's value times N to the finger power of the table. The models have no finger count variable. The diffusion capacitances are fitted twice, for an inner and for an outer finger (section 3), and every other quantity is fitted on the inner fingers.

| quantity | unit | finger power | fitted on | nfet variables | pfet variables |
|---|---|---|---|---|---|
| id, cgs, cgd, cgg | A, F | 1 | inner fingers | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |
| vdsat | V | 0 | inner fingers | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |
| gm, gds | S | 1 | inner fingers | wf, l, vgs, vds, idf, vsb_phi | wf, l, vgs, vds, idf |
| 1/gm | ohm | −1 | inner fingers | wf, l, vgs, vds, idf, vsb_phi | wf, l, vgs, vds, idf |
| gmb | S | 1 | inner fingers | wf, l, vgs, vds, idf, vsb_phi | not fitted |
| cdb, csb | F | 1 | inner fingers | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |
| cdb_outer, csb_outer | F | 1 | outer fingers | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |

The variables are given in the table below. Every model file repeats these units and the finger powers, because the effect of an exponent on a monomial depends on them. A program with total width W and finger count nf as its variables passes wf = W/nf and idf = Id/nf, both monomials.

| variable | unit | meaning |
|---|---|---|
| wf | um | finger width |
| l | um | channel length |
| vgs, vds | V | Vgs and Vds, or Vsg and Vsd for the pfet |
| idf | A | drain current per finger, positive for both devices |
| vsb_phi | V | Vsb + 0.8 V |

## 2 Body bias

The nfet sources of M1, M2, MSF and MSEL sit above the substrate. A grounded source has Vsb = 0, which has no logarithm, so every nfet model takes vsb_phi = Vsb + 0.8 V, with 0.8 V standing for the surface potential 2φF of the body-effect law Vth = Vth0 + γ(√(2φF + Vsb) − √(2φF)). The sweeps hold Vsb planes of 0, 0.25, 0.5, 0.75, 0.9, 1.05, 1.2 and 1.4 V, because the pixel follower's source reaches 1.32 V at 1.98 V and 85 °C. Each nfet model file records the swept span as `vsb_span_v`, and the OTA program bounds the body term of M1 to it. The pfet keeps its source at its well in every block and is fitted at Vsb = 0 alone.

On the high planes the gate and drain sweeps lift both terminals above the highest supply of the specification (1.98 V), where no block ever sits. No fit and no score takes a point whose gate or drain is above 1.98 V. There, at the shortest length and ff, the kit's gmbs turns negative (Vsb 1.4 V, Vgs 1.79 V), and such values are raised to a floor of 1e-15 S in the sweep file. On the 1.4 V plane a gate at most 1.98 V leaves the device below the weakest sub-space at 27 °C and −20 °C, so that plane holds held-out points only in the nfet files at 85 °C (section 4 of `doc/model_error.md`).

gmb is the slope of the terminal current against the bulk voltage. ngspice's gmbs belongs to the device inside the kit's series resistances, which divide gm and gmb by the same factor, so the fit takes gmbs times the terminal gm over ngspice's gm. `tests/test_models.py` steps the bulk by 1 mV each way at the nfet's held-out point and requires the typical gmb model within 15 % of that slope.

## 3 Single fingers

The kit shifts an instance at a process corner by its own total width, so one instance of N fingers does not carry N times the current of one finger at ss, ff, sf and fs. At tt the two agree exactly. The table below gives the run of `tests/test_models.py` on commit 2453cfa at sf and 85 °C, with fingers of 0.42 um at L 0.5 um and Vds (Vsd) 0.9 V.

| device | gate bias | 16 instances of nf 1 (A) | 1 instance of nf 16 (A) | shift |
|---|---|---|---|---|
| nfet_01v8 | Vgs 0.8 V | 9.7296e-05 | 7.9914e-05 | 17.9 % |
| pfet_01v8 | Vsg 1.1 V | 2.7663e-05 | 3.3958e-05 | 22.8 % |

Extraction of the layout also gives one device per finger. A device of N fingers is therefore N single-finger instances in every deck and in the models.

Each device is characterised at six finger widths, log-spaced over `finger_um` of `models/subspaces.toml`: 0.42, 0.66, 1.03, 1.62, 2.55 and 4 um. Every finger width is swept twice at each length. An inner finger takes half of a shared diffusion column for its drain and half of another for its source. An outer finger ends a row and takes whole columns, which reach 0.145 um past the contact centre. The areas and perimeters of each are given in the table below, with W the finger width and s the diffusion from the gate edge to the contact centre.

| finger | ad = as (um²) | pd = ps (um) |
|---|---|---|
| inner | W·s | W + 2·s |
| outer | W·(s + 0.145) | 2·(W + s + 0.145) |

s is 0.145 um for L of 0.29 um and above. Shorter gates take more, because the layout holds a pitch floor of 0.58 um (s is 0.215 um at L 0.15 um). Every instance carries nrd = nrs = 0.29/W. These are the figures of the Magic extraction of the OTA layout, where a W = 2 um finger at L 0.7 um takes ad 0.29 um² and pd 2.29 um from a shared column and ad 0.58 um² and pd 4.58 um from an end column. Only the junction capacitances differ between the two fingers. In `tests/test_characterise.py` every other quantity of the inner and outer fingers agrees to 1e-6 in ngspice, so those quantities are fitted on the inner fingers alone.

The 16 lengths cover five length bands, four lengths to a band, as in the table below. One interior length of each band is held out (section 5), so each band trains on three.

| band | L span (um) | swept lengths (um) | held out (um) |
|---|---|---|---|
| l1 | 0.15 to 0.5 | 0.15, 0.25, 0.35, 0.5 | 0.25 |
| l2 | 0.5 to 1 | 0.5, 0.6, 0.7, 1 | 0.7 |
| l3 | 1 to 2 | 1, 1.2, 1.4, 2 | 1.4 |
| l4 | 2 to 4 | 2, 2.4, 2.8, 4 | 2.8 |
| l5 | 4 to 8 | 4, 4.8, 5.7, 8 | 5.7 |

The OTA program (`Block.model` in `gwaith_posy/blocks/ota.py`) builds the cdb and csb of a device from both fits. At a whole finger count N it takes the device's own row, which alternates source and drain columns from a source at the left end. The row has e = N mod 2 drain ends and 2 − N mod 2 source ends (at most N), and each end finger is an outer one. The table below gives the result.

| fingers N | cdb | csb |
|---|---|---|
| 1 | 1 outer | 1 outer |
| even | N inner | N − 2 inner + 2 outer |
| odd, 3 or more | N − 1 inner + 1 outer | N − 1 inner + 1 outer |

While the count is still free, the program takes N inner fingers plus one outer finger. This is an upper bound, used because a posynomial cannot swap an inner finger for an outer one. Section 4 of `doc/model_error.md` gives the mean held-out errors of cdb, csb, cdb_outer and csb_outer as 0.7 to 2.0 % in every file.

## 4 Refit

The 22 model files of commit d96086d were fitted from single-finger sweeps. Each sweep ran `gwaith-posy characterise DEVICE --corner C --jobs 1` on commit 70f4afc, pinned to one core, with five sweeps side by side. Each fit ran `gwaith-posy fit DEVICE --corner C --jobs 2` pinned to 2 cores, with two fits side by side. The ten extreme corners were fitted on commit 70f4afc and tt on commit 5c8fccc, where the fit includes the Pelgrom Monte Carlo of section 7. Characterisation and fit of one device at one corner took 320 to 456 s for the nfet and 137 to 241 s for the pfet. Every device at every corner is therefore within the budget of 10 minutes on 2 cores (characterisation on 1 core and fit on 2). Section 2 of `doc/model_error.md` gives each time.

`gwaith-posy score` (`make models-score`) draws each device of the committed OTA design as its single-finger instances with the row's mean diffusion per finger, at every corner. Section 5 of `doc/model_error.md` gives the score of the design re-solved on commit 6237dac, made by `gwaith-posy score --design build/ota/sizing.json --jobs 4` on 4 cores.

## 5 Held-out points

Each fit is scored on points that it never saw: the lengths 0.25, 0.7, 1.4, 2.8 and 5.7 um, the nfet's Vsb planes of 0.5 and 1.05 V, and one in five of the remaining points, drawn with seed 3100. No finger count is held out, because the models have none. A fit scores at most 200,000 of its held-out points, drawn with its own seed. Only saturated points with Vds at least vdsat + 50 mV enter a fit. `doc/model_error.md` gives the errors per sub-space on all held-out points and on the held-out Vsb planes, the diffusion capacitances of inner and outer fingers, the errors by Vsb plane, and those of gds per finger width.

## 6 Tolerance stepping

The tolerance of the constraint that keeps each plane below the data outside its partition starts at 0 and rises by 0.03 in log units while the training RMRSE falls, as thesis section 3.1 describes. The cap of `tolerance_steps` in `blocks/fit.toml` was 2 and is now 20, a bound on the work. Section 3 of `doc/model_error.md` gives the mean held-out error of each model file at two steps and as fitted, both from that run.

## 7 Mismatch

The Pelgrom coefficients come from the kit's mismatch corner (tt_mm). Each device of a matched pair is N single-finger instances in parallel at one of the six finger widths of section 3. Every finger width takes three sizes, (N, L) = (1, 0.5 um), (2, 2 um) and (4, 4 um), in four decks of 28 pairs per size, so each size holds 112 pairs. The 24 decks use seeds 2400 to 2423. sigma = A/√(N·wf·L) is fitted through the origin over the three sizes of each finger width, and one overall pair is fitted over all 18 sizes.

The table below gives the coefficients of the refit on commit 5c8fccc.

| finger width (um) | nfet A_VT (mV um) | nfet A_beta (% um) | pfet A_VT (mV um) | pfet A_beta (% um) |
|---|---|---|---|---|
| 0.42 | 10.1495 | 0.0306 | 8.3101 | 0.0199 |
| 0.66 | 7.8045 | 0.0304 | 7.981 | 0.0388 |
| 1.03 | 7.1036 | 0.0386 | 8.4587 | 0.0825 |
| 1.62 | 6.4678 | 0.0521 | 8.5884 | 0.0988 |
| 2.55 | 5.8821 | 0.0562 | 8.3961 | 0.1059 |
| 4 | 5.3407 | 0.0637 | 8.0127 | 0.1044 |
| overall | 8.2465 | 0.037 | 8.2736 | 0.0514 |

Each coefficient is an estimate. With 112 pairs per size, the sample count alone gives it a standard error of roughly 7 % (1/√(2·112)). The former models took 1,000 pairs of each of four sizes, each drawn as one instance of whole width, and gave A_VT = 6.776 mV um and A_beta = 0.0418 % um for the nfet and 8.297 mV um and 0.0868 % um for the pfet.

The OTA program takes the coefficients at each device's finger width, interpolated linearly in log finger width (`mismatch.coefficients`), and refuses a finger width outside the swept span. The beta differences do not scale as 1/√(N·wf·L) (at 0.42 um the nfet's beta sigma is 0.035 % at (1, 0.5 um) and 0.091 % at (2, 2 um)), so A_beta is a least-squares figure of little weight. The kit's mismatch acts almost wholly through the threshold.

## 8 Known errors

217 of the 5864 models miss the 10 % mean error of thesis Table 3.3 (section 1 of `doc/model_error.md`). Most of them are in band l1, and the rest are mainly the nfet gds in band l5. The table below counts the largest groups over the 22 files.

| device | quantity | band | models above 10 % |
|---|---|---|---|
| pfet_01v8 | cgd | l1 | 43 |
| nfet_01v8 | id | l1 | 33 |
| nfet_01v8 | gds | l5 | 33 |
| pfet_01v8 | id | l1 | 31 |
| pfet_01v8 | gds | l1 | 24 |
| nfet_01v8 | gmb | l1 | 20 |
| nfet_01v8 | gds | l1 | 14 |

Each band trains on its two edges and one interior length, and the held-out interior length measures the interpolation error that a design between them meets.

The error of the models at the committed OTA design is given in section 5 of `doc/model_error.md`, where the largest mean error at an extreme corner is 11.4 %, of the pfet id at M3 and M4 at ss and 85 °C. At the nfet's held-out point of `tests/test_models.py` (L 0.7 um, seven fingers of 1.03 um, Vsb 1.05 V, Vgs and Vds 0.9 V), the typical id model of commit d96086d reads 20.9 % high, and the test marks that check as an expected failure. These misses stay listed under `gwaith:cases:model_error` and `gwaith:cases:held_out_id`.
