# Device models

## 1 Design

The programs see `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only through max-monomial models, one per quantity and sub-space, fitted from ngspice sweeps at the typical corner (tt, 27 °C) and the ten extreme process and temperature pairs. A sub-space is a box in channel length and inversion coefficient (`models/subspaces.toml`). Each model is the maximum of up to 12 monomials in the variables of the table below, fitted by the constrained least-squares partition algorithm of thesis section 3.1 ("Low Power Design Methodologies in Analog Blocks of CMOS Image Sensors").

Every quantity except the diffusion capacitances is fitted for one finger, and the device's value is the fitted one times the finger count nf to the finger power of the table. cdb and csb are fitted for the whole device with the finger count as a variable.

| quantity | unit | finger power | nfet variables | pfet variables |
|---|---|---|---|---|
| id, cgs, cgd, cgg | A, F | 1 | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |
| vdsat | V | 0 | wf, l, vgs, vds, vsb_phi | wf, l, vgs, vds |
| gm, gds | S | 1 | wf, l, vgs, vds, idf, vsb_phi | wf, l, vgs, vds, idf |
| 1/gm | ohm | −1 | wf, l, vgs, vds, idf, vsb_phi | wf, l, vgs, vds, idf |
| gmb | S | 1 | wf, l, vgs, vds, idf, vsb_phi | not fitted |
| cdb, csb | F | 0 | wf, l, vgs, vds, nf, vsb_phi | wf, l, vgs, vds, nf |

The variables are given in the table below. Every model file repeats these units and the finger powers, because the effect of an exponent on a monomial depends on them. A program with total width W and finger count nf as its variables passes wf = W/nf and idf = Id/nf, both monomials.

| variable | unit | meaning |
|---|---|---|
| wf | um | finger width |
| l | um | channel length |
| vgs, vds | V | Vgs and Vds, or Vsg and Vsd for the pfet |
| idf | A | drain current per finger, positive for both devices |
| nf | 1 | finger count |
| vsb_phi | V | Vsb + 0.8 V |

## 2 Body bias

The nfet sources of M1, M2, MSF and MSEL sit above the substrate. A grounded source has Vsb = 0, which has no logarithm, so every nfet model takes vsb_phi = Vsb + 0.8 V, with 0.8 V standing for the surface potential 2φF of the body-effect law Vth = Vth0 + γ(√(2φF + Vsb) − √(2φF)). The sweeps hold Vsb planes of 0, 0.25, 0.5, 0.75, 0.9, 1.05, 1.2 and 1.4 V, because the pixel follower's source reaches 1.32 V at 1.98 V and 85 °C. Each nfet model file records the swept span as `vsb_span_v`, and the OTA program bounds the body term of M1 to it. The pfet keeps its source at its well in every block and is fitted at Vsb = 0 alone.

On the high planes the gate and drain sweeps lift both terminals above the highest supply of the specification (1.98 V), where no block ever sits. No fit and no score takes a point whose gate or drain is above 1.98 V. There, at the shortest length and ff, the kit's gmbs turns negative (Vsb 1.4 V, Vgs 1.79 V), and such values are raised to a floor of 1e-15 S in the sweep file. On the 1.4 V plane a gate at most 1.98 V leaves the device below the weakest sub-space, so that plane holds no scored point.

gmb is the slope of the terminal current against the bulk voltage. ngspice's gmbs belongs to the device inside the kit's series resistances, which divide gm and gmb by the same factor, so the fit takes gmbs times the terminal gm over ngspice's gm. In a run of `tests/test_models.py` and `tests/test_review_cases.py` on commit 27048c5, the typical model gives 35.34 uS at the held-out nfet point (L 0.7 um, seven fingers of 1.03 um, Vsb 1.05 V, Vgs and Vds 0.9 V) against a 1 mV bulk-step slope of 35.30 uS in ngspice. With the S1 device of the design review (W 2 um, L 0.5 um, Vgs 1.2 V) lifted to Vsb = 0.75 V, the model's current falls to 0.677 of its grounded value in the same run, against 0.625 in ngspice.

## 3 Finger count

The kit's model bins follow the finger width, and at equal finger width the current scales exactly with the finger count. In the run of `tests/test_models.py` on commit 27048c5 (L 0.5 um, Vds 0.9 V, nfet at Vgs 0.6 V, pfet at Vsg 1.2 V), eight fingers of 1.05 um carried 4.00000 times the current of two for both devices. At an equal total width of 8.4 um, the nfet carried 1.383 times as much as one finger as in eight, and the pfet 0.692 times. A model in total width carries that step as fit error, so every quantity but the diffusion capacitances is fitted per finger, and a mirror ratio by finger count at a shared finger width is exact in a program as in the kit.

Each of six finger widths, log-spaced over the span of `finger_um` in `models/subspaces.toml`, is swept at 1, 2, 3, 4, 7, 8 and 16 fingers, as in the table below. Wider fingers cross the kit's bin edges at 5 and 7 um.

| finger width (um) | finger counts | total widths (um) |
|---|---|---|
| 0.42 | 1, 2, 3, 4, 7, 8, 16 | 0.42 to 6.72 |
| 0.66 | 1, 2, 3, 4, 7, 8, 16 | 0.66 to 10.56 |
| 1.03 | 1, 2, 3, 4, 7, 8, 16 | 1.03 to 16.48 |
| 1.62 | 1, 2, 3, 4, 7, 8, 16 | 1.62 to 25.92 |
| 2.55 | 1, 2, 3, 4, 7, 8, 16 | 2.55 to 40.8 |
| 4 | 1, 2, 3, 4, 7, 8, 16 | 4 to 64 |

Every instance carries the drain and source areas and perimeters of the xschem symbols for its count, so that cdb and csb follow diffusion sharing. An even count shares one drain between two fingers and an odd one does not, which a max-monomial in nf follows only on average. Section 4 of `doc/model_error.md` gives cdb about 4 % off on even counts and 10 to 12 % on odd counts above one, most of it at three fingers.

## 4 Refit

The 22 model files were made on commit 78ec940. Each sweep ran `gwaith-posy characterise` with 2 workers, four sweeps side by side on the 8 cores, and each fit ran `gwaith-posy fit` pinned to 2 cores, while the exhaustive search of `doc/ota_sizing.md` section 4 ran at the lowest priority. One device at one corner took 131 to 593 s of characterisation and fit against the budget of 10 minutes on 2 cores. The nfet sweep at fs and 85 °C was run again pinned to 2 cores, because its first run shared its cores and took 676 s. Section 2 of `doc/model_error.md` gives each time.

`gwaith-posy score` (`make models-score`) sweeps the devices of the committed OTA design at their own total width, finger count and L at every corner, and section 5 of `doc/model_error.md` gives the model error there.

## 5 Held-out points

Each fit is scored on points that it never saw: the lengths 0.25, 0.7, 1.4, 2.8 and 5.7 um, one finger count at each finger width (3 at 0.42 and 2.55 um, 4 at 0.66 and 4 um, 7 at 1.03 um and 8 at 1.62 um), the nfet's Vsb planes of 0.5 and 1.05 V, and one in five of the remaining points, drawn with seed 3100. A fit scores at most 200,000 of its held-out points, drawn with its own seed. Only saturated points with Vds at least vdsat + 50 mV enter a fit. `doc/model_error.md` gives the errors per sub-space on all held-out points, at the held-out finger counts, on the held-out Vsb planes, by finger parity and Vsb plane, and of gds per finger width.

## 6 Tolerance stepping

The tolerance of the constraint that keeps each plane below the data outside its partition starts at 0 and rises by 0.03 in log units while the training RMRSE falls, as thesis section 3.1 describes. The cap of `tolerance_steps` in `blocks/fit.toml` was 2 and is now 20, a bound on the work. Section 3 of `doc/model_error.md` gives the mean held-out error of each model file at two steps and as fitted, both from that run.

## 7 Mismatch

The Pelgrom coefficients come from 1,000 pairs of each of four sizes (W/L of 1/0.5, 2/1, 5/2 and 10/4 um) in the kit's mismatch corner, 20 decks of 50 pairs with seeds 2400 to 2419. The table below compares the coefficients of the refit on commit b5baf8f with those from 100 pairs per size in the models before it (commit 3f2f521).

| device | A_VT, 100 pairs (mV um) | A_VT, 1,000 pairs (mV um) | A_beta, 100 pairs (% um) | A_beta, 1,000 pairs (% um) |
|---|---|---|---|---|
| nfet_01v8 | 6.812 | 6.776 | 0.0416 | 0.0418 |
| pfet_01v8 | 8.337 | 8.297 | 0.0872 | 0.0868 |

The beta differences do not scale as 1/√(WL) (in the refit on commit b5baf8f the nfet's sigma is 0.036 % at 1/0.5 um and 0.064 % at 2/1 um), so A_beta is a least-squares figure of little weight. The kit's mismatch acts almost wholly through the threshold.

## 8 Known errors

The models miss the 10 % mean error of thesis Table 3.3 in the places named in section 1 of `doc/model_error.md`, most of them id in the weak and moderate boxes, gds in band l5 and the pfet's cgd in band l1. Bands l2 to l5 hold three swept lengths each, of which the middle one is held out, so each fit in those bands sees only the two band edges and is a straight line in log L between them. The held-out lengths therefore measure the interpolation error that a design between the edges meets.

At the committed OTA design the typical id models read 8 to 10 % off on average for the nfet devices and 5 % for the pfet, the pfet gds 10 to 14 %, and the cdb of the three-finger M3 17 % (section 5 of `doc/model_error.md`). At the nfet's held-out point of `tests/test_models.py`, a held-out length on a held-out Vsb plane, the typical id model reads 20.3 % high. These misses stay listed under `gwaith:cases:model_error`, `gwaith:cases:held_out_id` and `gwaith:cases:cdb_parity`.
