# Offset of the sized OTA in 500 mismatch samples

<!-- written by python -m gwaith_posy.offset_mc from the run named in section 2; do not edit -->

## 1 Design

The sizing of `build/ota/sizing.json` (written by gwaith-posy size ota on commit 6237dac; do not edit) is drawn as a cell of single-finger instances, each with the mean drain and source diffusion of its device's row, as the models score it. Every copy is the sign-off offset bench: unity feedback, INP at the input common mode, the sizing's IBIAS and 1 pF on OUT, with the offset V(INP) - V(OUT). The kit draws the mismatch of each instance on its own, so each of the 50 copies of one deck is one sample.

## 2 Run

The run is given below.

| item | value |
|---|---|
| commit | 7f612a6 |
| condition | tt@1.62: tt_mm, 1.62 V, 27 C |
| samples | 500 in 10 decks of 50 copies |
| seeds | 5200 to 5209 |
| ngspice processes at a time | 4 |
| wall time (s) | 50 |

## 3 Results

The table below holds the prediction of the models against the samples. A sigma ratio is a model fault beyond 10 % plus 2 standard errors of the sampled sigma (design review R29).

| figure | predicted | ngspice | standard error | ratio |
|---|---|---|---|---|
| sigma (mV) | 3.746 | 3.922 | 0.124 | 1.047 |
| mean (mV) | 0.800 | 0.701 | 0.175 | 0.875 |
| mean plus three sigma (mV) | 12.039 | 12.466 |  |  |

The sigma ratio 1.047 is 4.7 % from one against 16.6 % allowed, so the prediction holds.

## 4 Predicted pairs

Sigma of each matched pair, referred to the input, as the models predict it.

| pair | sigma (mV) |
|---|---|
| M1 | 1.341 |
| M3 | 2.770 |
| M5 | 1.599 |
| M7 | 1.415 |
