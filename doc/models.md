# Device models

## 1 Design

The programs see `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only through max-monomial models, one per quantity and sub-space, fitted from ngspice sweeps at the typical corner (tt, 27 °C) and the ten extreme process and temperature pairs. A sub-space is a box in channel length and inversion coefficient (`models/subspaces.toml`). Each model is the maximum of up to 12 monomials in the variables of the table below, fitted by the constrained least-squares partition algorithm of thesis section 3.1 ("Low Power Design Methodologies in Analog Blocks of CMOS Image Sensors").

| quantity | unit | nfet variables | pfet variables |
|---|---|---|---|
| id, vdsat, cgs, cgd, cdb, csb, cgg | A, V, F | w, l, vgs, vds, nf, vsb_phi | w, l, vgs, vds, nf |
| gm, 1/gm, gds | S, ohm, S | w, l, vgs, vds, id, nf, vsb_phi | w, l, vgs, vds, id, nf |
| gmb | S | w, l, vgs, vds, id, nf, vsb_phi | not fitted |

The variables are given in the table below. Every model file repeats these units, because the effect of an exponent on a monomial depends on them.

| variable | unit | meaning |
|---|---|---|
| w | um | total width of all fingers |
| l | um | channel length |
| vgs, vds | V | Vgs and Vds, or Vsg and Vsd for the pfet |
| id | A | drain current, positive for both devices |
| nf | 1 | finger count |
| vsb_phi | V | Vsb + 0.8 V |

## 2 Body bias

The nfet sources of M1, M2, MSF and MSEL sit above the substrate. A grounded source has Vsb = 0, which has no logarithm, so every nfet model takes vsb_phi = Vsb + 0.8 V, with 0.8 V standing for the surface potential 2φF of the body-effect law Vth = Vth0 + γ(√(2φF + Vsb) − √(2φF)). In a program, vsb_phi is a positive variable tied to the source node by vsb_phi ≥ Vs + 0.8 V, a posynomial bound. The sweeps hold Vsb planes of 0, 0.25, 0.5 and 0.75 V, so a source more than 0.75 V above the substrate is outside the models. The pfet keeps its source at its well in every block and is fitted at Vsb = 0 alone.

gmb is the slope of the terminal current against the bulk voltage. ngspice's gmbs belongs to the device inside the kit's series resistances, which divide gm and gmb by the same factor, so the fit takes gmbs times the terminal gm over ngspice's gm. In a run of `tests/test_models.py` and `tests/test_review_cases.py` on commit eaa18c9, with the models of the refit of section 4, the typical model gives 92.5 uS at the held-out nfet point (L 0.7 um, W 8.32 um, 4 fingers, Vsb 0.5 V) against a 1 mV bulk-step slope of 99.7 uS in ngspice, and the test fails beyond 15 %. With the S1 device of the design review (W 2 um, L 0.5 um, Vgs 1.2 V) lifted to Vsb = 0.75 V, the model's current falls to 0.665 of its grounded value in the same run, against 0.625 in ngspice.

## 3 Finger count

The kit's model bins follow the finger width, and two fingers share one drain, so every model takes the finger count. In direct ngspice operating points at tt on commit eaa18c9 (L 0.5 um, Vgs 0.8 V, Vds 0.9 V), an 8.32 um nfet carried 78.3 uA as one finger and 60.3 uA as eight fingers of 1.04 um. Each swept width is therefore drawn with the counts of 1, 2, 4, 8 and 16 whose fingers are 0.42 to 4 um wide, the span written as `finger_um` in `models/subspaces.toml`. Wider fingers cross the kit's bin edges at 5 and 7 um. In the same runs a 22.24 um device carried 9.49 uA per um as one finger and 8.08 uA per um as eight fingers of 2.78 um, a step of about a sixth. The swept devices are given in the table below.

| total width (um) | finger counts | finger widths (um) |
|---|---|---|
| 0.42 | 1 | 0.42 |
| 1.14 | 1, 2 | 1.14, 0.57 |
| 3.04 | 1, 2, 4 | 3.04, 1.52, 0.76 |
| 8.32 | 4, 8, 16 | 2.08, 1.04, 0.52 |
| 22.24 | 8, 16 | 2.78, 1.39 |
| 60 | 16 | 3.75 |

Every instance carries the drain and source areas and perimeters of the xschem symbols for its count, so that cdb and csb follow diffusion sharing.

## 4 Refit

The 22 model files were made by `make models` and `make models-corners` on commit b5baf8f, with the ten extreme pairs split over four make runs side by side, each pinned to 2 of the 8 cores. One device at one corner took 61 to 146 s of characterisation and fit, against the budget of 10 minutes on 2 cores, and the whole refit took 761 s. Section 2 of `doc/model_error.md` gives each time.

## 5 Held-out points

Each fit is scored on points that it never saw: the lengths 0.25, 0.7, 1.4, 2.8 and 5.7 um, the finger count 4, the nfet's Vsb plane of 0.5 V, and one in five of the remaining points, drawn with seed 3100. Only saturated points with Vds at least vdsat + 50 mV enter a fit. `doc/model_error.md` gives the errors per sub-space on all held-out points, at the held-out finger count, on the held-out Vsb plane, and of gds per finger width.

## 6 Tolerance stepping

The tolerance of the constraint that keeps each plane below the data outside its partition starts at 0 and rises by 0.03 in log units while the training RMRSE falls, as thesis section 3.1 describes. The cap of `tolerance_steps` in `blocks/fit.toml` was 2 and is now 20, a bound on the work. In the refit of commit b5baf8f no fit took more than 18 steps. Section 3 of `doc/model_error.md` gives the mean held-out error of each model file at two steps and as fitted, both from that run.

## 7 Mismatch

The Pelgrom coefficients come from 1,000 pairs of each of four sizes (W/L of 1/0.5, 2/1, 5/2 and 10/4 um) in the kit's mismatch corner, 20 decks of 50 pairs with seeds 2400 to 2419. The table below compares the coefficients of the refit of section 4 with those from 100 pairs per size in the models before it (commit 3f2f521).

| device | A_VT, 100 pairs (mV um) | A_VT, 1,000 pairs (mV um) | A_beta, 100 pairs (% um) | A_beta, 1,000 pairs (% um) |
|---|---|---|---|---|
| nfet_01v8 | 6.812 | 6.776 | 0.0416 | 0.0418 |
| pfet_01v8 | 8.337 | 8.297 | 0.0872 | 0.0868 |

The beta differences do not scale as 1/√(WL) (in the refit of section 4 the nfet's sigma is 0.036 % at 1/0.5 um and 0.064 % at 2/1 um), so A_beta is a least-squares figure of little weight. The kit's mismatch acts almost wholly through the threshold.

## 8 Known errors

The models miss the 10 % mean error of thesis Table 3.3 in the places named in section 1 of `doc/model_error.md`, most of them id and gds in band l1, gds in band l5 and the pfet's cgd in band l1. gds errors follow the kit's finger-width bins rather than narrowness alone. In the pfet at ss and 85 °C of the refit of section 4, for example, the error of gds in band l1 is highest at 0.57 um fingers, and in band l4 at fingers of 1.04 and 1.14 um. No least finger width removes the failing cells without also removing good ones, and a trial fit with 24 partitions in place of 12, on the ss and 85 °C sweep of an earlier refit on commit 5680f1f with the same grid, moved the pfet's gds errors at ss and 85 °C in four sub-spaces of bands l1 to l3 by −0.5 to +1.3 points, so the span stays at 0.42 to 4 um and the cells stay listed under `gwaith:cases:model_error`.
