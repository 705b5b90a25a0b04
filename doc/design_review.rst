=====================
Design review table
=====================

1 Findings of the plan review
=============================

The table below carries one row for each finding of the plan's design review (nine findings, R1 to R9). Each row gives the failing case in short, its severity, the fix that the plan now holds, and the test or run that covers it. A row that says "not covered yet" names a part that is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Equal L, equal Vgs and a fixed current ratio pin each mirror output to its diode's Vds, so M7 and M9 lose their headroom and every sub-space combination is infeasible at ss, -20 °C and 1.62 V.
     - high
     - Mirrors keep equal L and Vgs only. Each device current is a variable at each corner, set by its own consistency constraint at the Vds that the circuit gives it.
     - The OTA program (``gwaith_posy/blocks/ota.py``) gives every device its own current and consistency constraint at each condition, at the Vds that the circuit gives it, with IBIAS alone shared. ``tests/test_ota_program.py`` solves it at ss, -20 °C and 1.62 V with the tail and the input pair above their saturation voltages plus the 50 mV margin, and checks that M5, M6 and M7 each carry the current of their own Vds.
   * - R2
     - The gain model (gm1/gm3)·S·gm6/(gds6 + gds7) counts the mirror ratio twice and overstates the gain by 6 to 10 dB.
     - high
     - The gain is (gm1/gm3)·gm6/(gds6 + gds7), as in thesis Table 5.5.
     - ``tests/test_ota_program.py`` holds the program's gain at its solved design against (gm1/gm3)·gm6/(gds6 + gds7) from the same models, and its gain over its product against 2π·Cout/(gds6 + gds7). ``tests/test_ota_inputs.py`` holds the gain predicted for the first cut at tt against its ``ac`` bench (179.1 against 175.2 V/V), and ``tests/test_benches.py`` the formula against the bench.
   * - R3
     - The gbw row is a unity-gain frequency, which the non-dominant poles pull 5 to 10 % below the gain-bandwidth product that the program sizes.
     - high
     - The program sizes the product to 20 MHz times (1 + x2²/2)(1 + x3²/2).
     - The program requires the product times (1 + x2²/2)(1 + x3²/2), and ``tests/test_ota_program.py`` checks both pole ratios against a hand calculation from the models and that the predicted unity-gain frequency meets the bound while staying below the product.
   * - R4
     - Binding rows sized exactly at their limits miss after extraction, and the offset sum leaves out the M5/M6 pair and the systematic term.
     - high
     - The offset sums all four pairs plus the systematic term against 12.2 mV, and the block is re-sized once with measured ratios after the first extracted sign-off.
     - The program's offset row sums the four pairs and the systematic term against 15 mV/(1 + 2/√78). ``tests/test_ota_program.py`` holds the sum and each pair's share against a hand calculation at tt and 1.62 V, and the systematic term against the balanced half circuit of R16. The calibration after the first extracted sign-off belongs to the next stage and is not done yet.
   * - R5
     - The full sub-space search takes over 100 minutes on 2 cores.
     - high
     - The search runs outside CI, and CI re-solves only the committed combination.
     - ``make size`` runs the search outside CI and writes its choice into the generated section of ``blocks/ota.toml``; ``make resolve`` re-solves that choice into ``blocks/ota.sizing.json``, and CI checks the recorded optimum with ``gwaith-posy size ota --committed`` (stage ``ota-sizing`` of ``make test``, R30). On commit c61231a, pinned to 2 cores, the check took 1.2 s, the re-solve 59.5 s and a solve of the locked limits from a guess, without the recorded corners and pieces, 82.6 s; the staged search took 764.5 s on 8 workers on commit b3dcdcb (``doc/gp_benchmark.md`` section 6).
   * - R6
     - The flipped-exponent fault cannot reach the prediction check, which read its predictions from a file that the fault does not touch.
     - medium
     - ``verify`` evaluates the model files in the tree at the design read from the netlist.
     - Not covered yet. The fault stands in ``signoff/pending`` as ``gwaith:faults:flipped_exponent``.
   * - R7
     - Halving M9's width at a fixed finger count can fall below the model bins, and a crashed run is no catch.
     - medium
     - The patch halves M9's finger count at the drawn finger width.
     - The ``halved_tail`` fault of ``signoff/ota.toml`` (``tests/faults/halved_tail.patch``), which must fail the gbw row.
   * - R8
     - One swept length in the 1 to 2 um band leaves the L exponent undetermined.
     - medium
     - Twelve lengths, at least three per band, with one interior length per band held out of the fit.
     - ``gwaith_posy/characterise.py`` sweeps the twelve lengths, ``subspaces.check_lengths`` refuses a sweep whose bands lack their edges or an interior length, and ``fit.held_out`` keeps one interior length of each band out of every fit. ``tests/test_subspaces.py`` and ``tests/test_fit.py`` cover both, and ``doc/model_error.md`` scores the models on the lengths left out.
   * - R9
     - The plan's CI items add up to about 56 minutes on 2 cores.
     - medium
     - The search leaves CI, the study smoke is 2 trials at typical, CACE runs at typical only, and each bench deck is one ngspice run.
     - Each bench deck is one ngspice run. ``make test`` prints the time of each stage. On a clean clone of commit a2af6d3 with an empty HOME, ``.ci/run`` took 71 s on this 8-core machine, 32 s of it in ``signoff run`` with both faults.

2 Cases of the second review
============================

A second reading of the plan and the specification raised the three cases below. Each was run in the shortest simulation that shows it, or kept as a rule for the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - what was found
     - rule
     - state
   * - S1
     - The device models have no body effect. A single nfet_01v8 (W 2 um, L 0.5 um, tt, 27 °C) raised its threshold from 0.631 V to 0.795 V when its source was lifted 0.8 V above the bulk, and gmb/gm was 0.15 there, so the follower gain and the top of the column range cannot be predicted without Vsb. The case held.
     - Characterisation sweeps Vsb for the nfet and saves and fits gmb. M1, M2, MSF and MSEL use the Vsb that the node voltages give them.
     - Built. Every nfet model takes Vsb + 0.8 V as a variable and gmb is fitted, with the 0.5 V plane held out (``doc/models.md`` section 2). ``tests/test_review_cases.py`` repeats the simulation above and holds the typical models against ngspice with the same device lifted to Vsb = 0.75 V, and ``tests/test_models.py`` holds a fitted gmb against a 1 mV bulk-step slope at a held-out point.
   * - S2
     - A wrong corner model passes a prediction check made only at typical, and the scaling step of the plan then hides it in a committed ratio.
     - The unscaled prediction check runs at all eleven fitted process and temperature pairs, at 1.62 V for the extremes, with the same 15 % limit.
     - Not built yet, listed as ``gwaith:cases:corner_prediction``.
   * - S3
     - An offset figure taken as V(OUT) - V(INP), or as an absolute value, can pass the offset row with a three-sigma offset beyond 15 mV, because the row bounds mean plus three sigma from above only.
     - The offset bench prints vos_mv as the signed V(INP) - V(OUT).
     - Fixed in ``benches/offset.sch``. ``tests/test_benches.py`` runs the bench on stand-ins with a known offset of each sign.

3 Review of the signed-off OTA and the engine
=============================================

A review of the signed-off first cut and of the geometric-program engine found the eight faults below, each shown by a run. At the same time the specification was made stricter in two places: the output_swing row is read at the dc_gain limit, and the stretch row settling_time was added. Each row gives the failing case, its severity, the fix at its cause, and the test or run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The swing bench ended the span 6 dB below the peak gain, where the gain is only about 37.9 dB at ss and 85 °C, so the row was judged below the dc_gain limit. Read at 40 dB, the span on the schematic at 1.62 V is 0.941 V at ss and 85 °C and 0.936 V at sf and 85 °C.
     - high
     - ``benches/swing.sch`` ends the span where dV(OUT)/dV(INP) falls to 100 V/V, the 40 dB of the dc_gain row, and prints no figure unless the gain crosses that level on both sides. The output stage was not re-sized, because the row is met after extraction.
     - ``tests/test_benches.py`` holds the bench against the transfer curve at tt and against tanh stand-ins with edges at 100 V/V, unequal slopes in both orders, a span of 0.899 V and a peak of 99 V/V, which must print no figure. The sign-off run on commit 659a56d reads a worst span of 0.941 V at sf_1v62_hot on the RC-extracted layout (``doc/ota.md`` Table 5.1).
   * - 2
     - The cell was extracted with capacitance only, so the wire resistance in series with the mirror poles and the 1 pF load did not reach the phase margin.
     - medium
     - ``parasitics = "rc"`` on the cell in ``signoff/ota.toml``.
     - The sign-off run on commit 659a56d passed with a worst phase margin of 65.9° at ss_1v62_cold, against 66.1° with capacitance only on commit 8be5cb7. On a clean clone of commit afc2975 with an empty HOME, ``.ci/run`` took 220 s on this 8-core machine, 79 s of it in the pytest suite and 127 s in ``signoff run`` with both faults.
   * - 3
     - The OTA had no step-settling bench, although settling sets the conversion time of a column.
     - medium
     - ``benches/step.sch`` steps INP by 100 mV up and down about 0.9 V in unity feedback with 1 pF, and prints the longer 0.1 % settling time (``settle_ns``) and the lesser 10 to 90 % slope (``slew_vus``). It feeds the stretch row settling_time at all 21 corners.
     - ``tests/test_step.py`` reads one-pole stand-ins at 54.9 and 55.1 ns, slew-limited stand-ins slower on each edge in turn, and stand-ins that ring, settle late or do not follow the step, which must print no figure. In a run on the schematic of commit 0209469 at tt, the bench reads 24.8 ns against 27.4 ns of a two-pole loop with the loop bench's crossover and margin. The sign-off run on commit 659a56d reads a worst 30.7 ns at ss_1v62_hot (``doc/ota.md`` Table 5.2).
   * - 4
     - No target ran the 500 samples that the specification asks for beside the 40 in CI, and with 40 samples the 95 % upper bound on sigma is 1.28 times the estimate.
     - medium
     - ``make mc`` runs the offset bench on 500 fixed-seed samples at tt and 1.62 V through ``signoff sim`` on the extracted layout, and ``gwaith_posy/montecarlo.py`` writes mean, sigma and mean plus and minus three sigma into the datasheet.
     - ``tests/test_montecarlo.py`` holds the statistics against a hand calculation and refuses missing, extra, garbled and mixed sample runs. The run on commit 89e96ad gave a mean of +1.35 mV, a sigma of 3.35 mV and 11.40 mV at mean plus three sigma (``doc/ota.md`` Table 5.4).
   * - 5
     - The datasheet said that the block drives 1 pF in unity feedback, but its swing holds only with both inputs at 0.9 V. As a follower at 1.62 V the loop crosses 0 dB above 20 MHz only for inputs from about 0.64 to 1.13 V at tt and 27 °C.
     - medium
     - ``doc/ota.md`` section 1 states the CDS use with a fixed 0.9 V reference. ``benches/icmr.sch`` bisects the follower's input level against the dc_gain, gbw and phase_margin rows, and ``make icmr`` writes the range at the eleven 1.62 V corners of the swing row into section 6.1.
     - ``tests/test_icmr.py`` reads stand-ins with known edges, lopsided both ways and limited by each row, and holds the bench at tt against a 2 mV sweep of the loop bench within its bracket plus 1 mV. The run on commit 627e284 gives a range common to all eleven corners of 0.684 V (fs_1v62_cold) to 1.004 V (sf_1v62_cold).
   * - 6
     - Three stretch rows without a bench carried ``tool:`` reasons, although the missing benches are parts of the project and signoff is right to refuse a pending row under which nothing fails.
     - low
     - The rows are ``gwaith:benches:ota.noise``, ``ota.psrr`` and ``ota.yield`` with plain reasons. ``gwaith:benches:ota.step`` stood until the step bench landed.
     - ``signoff lock`` passes against the locked pending list, which allows no ``ota:`` row, and ``.ci/run`` prints the list.
   * - 7
     - On 2 of 160 random feasible programs the engine raised Infeasible after SLSQP stopped with "Positive directional derivative for linesearch", although the stopped point passed the check and matched the best objective to 1e-8, so the sub-space search would have dropped a feasible combination.
     - high
     - A stopped solve whose point passes the check is run again from that point with a fresh Hessian. It is a solution when the restart succeeds, or stops at a point that passes the check, lies no more than the check's tolerance lower and meets the KKT conditions within 1e-5. A stopped point that fails the check stays Infeasible.
     - ``tests/test_gp.py`` solves both programs of ``tests/fixtures/engine-false-infeasible.json`` (copied unchanged from the review's probe) to their best objective within 1e-7 in log terms, and keeps stops that fail the check, restarts that fall too far or fail the check, and stops away from the optimum as Infeasible.
   * - 8
     - A pin x = 3(1 + ε) against x ≤ 3 stopped SLSQP for 13 of 21 values of ε from 3e-16 to 1e-6. A coefficient of 10**400 raised OverflowError, an objective above 1e308 crashed, one below 1e-308 was returned as 0, x = x raised "Singular matrix C", and min 1 + 1/x with x ≥ 1 was returned as solved at x = 9.3e9.
     - medium
     - A single-variable equality becomes two box edges, and crossed edges whose common excess is within the check's tolerance are met where both rows exceed their limits alike. Numbers outside the float range, objectives and values outside the normal float range, constraints without a variable and variables without a finite box are refused with a ProgramError that names them.
     - ``tests/test_gp.py`` solves all 21 ties in both pin forms, both limit forms and both orders, names the pin and the limit at ε = 1e-3, and tests each refusal, the float range just inside and just past its edge. A pin on the product x·y against the corner of its box still fails at ε = 1e-6 and is listed as ``gwaith:cases:engine_product_tie``.

4 Findings of the second turn
=============================

The second turn of the plan review raised five findings (R10 to R14). The table gives for each the fix that the plan holds and the test or run that covers it. Findings whose part belongs to a later stage say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - A phase bound of xA + xB drops the mirror zero at twice the M8-node pole and holds about 10° of margin that the block does not need.
     - high
     - The shift is bounded by xA + xB/2, and the predicted phase margin is the full arctangent expression at the predicted crossing.
     - ``tests/test_ota_program.py`` holds the predicted phase margin against the full arctangent expression with the zero, checks that the bound xA + xB/2 holds the shift, and that the margin without the zero is more than 1° lower.
   * - R11
     - Offset sigma judged on 40 samples carries 11 % of sampling error.
     - high
     - The prediction check compares offset sigma at tt and 1.62 V against 500 samples.
     - Not covered yet. The prediction check is the next stage, listed under ``gwaith:prediction:ota.offset``.
   * - R12
     - A flipped exponent that raises gm1 need not move a figure past 15 %.
     - medium
     - A committed script picks a flip that moves a compared figure by at least 30 %.
     - Not covered yet, listed as ``gwaith:faults:flipped_exponent``.
   * - R13
     - An exhaustive enumeration of every combination with corner iteration overruns its budget.
     - medium
     - ``make size`` solves every searched combination at typical, carries the best through corner iteration, and then moves one group at a time to a neighbouring box until no move lowers the current.
     - ``make size`` on commit 175219b, with the program of the series-branch repair (R16), solved the 384 searched combinations at typical (191 feasible, 176 certified conflicts, 5 rows missed at a condition, 12 undecided), carried 16 through corner iteration (6 feasible) and tried 6 neighbouring boxes without a move, in 4963 s on 7 workers, which is over the 30 minutes of the plan (``gwaith:cases:search_time``). It chose input=l2.weak load=l2.moderate2 mirror=l3.moderate1 tail=l3.moderate1 at 16.233 uA, the combination of the earlier runs. A run on commit 3d5056d that carried 8 chose input=l3.weak load=l2.moderate1 mirror=l3.moderate2 tail=l3.moderate1 at 17.181 uA, because 5 of its 8 carried combinations had no design over the corners and the combination chosen now was not among them, so the block file now carries 16. The choice is the generated section of ``blocks/ota.toml`` and ``doc/ota_sizing.md`` section 4 gives the record. ``make size-exhaustive`` on commit 958f975, with the program before the repair, solved all 384 combinations with corner iteration over every condition in 16,701 s on 8 workers and chose the staged choice of that program at 16.191 uA (173 feasible, 183 certified conflicts, 7 rows missed at a condition, 21 undecided); it has not been run on the repaired program. A run on 2 cores is not done yet (``gwaith:cases:search_two_cores``). ``tests/test_search.py`` covers the stages, the tie rule in both orders and the moves on toy solves.
   * - R14
     - The Optuna study confirms its best trial and the program's design on unequal terms.
     - medium
     - Both are confirmed by the same Monte Carlo.
     - Not covered yet, listed as ``gwaith:optuna:ota``.

5 Findings of the third turn
============================

The third turn of the plan review raised nine findings (R15 to R23), of which R18 concerns the engine and the others the models, the OTA program and the pixel readout. The table gives for each the fix that the plan holds and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - The mirrors are drawn by finger width (M3 2 x 0.66 um, M5 2 x 2.63 um), so the kit's current gain is 2.0 where the program predicts 2.46, and the design misses the gbw row in ngspice.
     - high
     - The devices of a mirror share one finger width and one L, each ratio is a ratio of finger counts, and rounding is followed by a pinned solve.
     - The program holds the devices of each mirror at one finger width and L (``mirror_finger_M5``, ``mirror_finger_M9``), so S and the tail ratio are ratios of finger counts. ``gwaith-posy size ota`` rounds the free optimum's counts, solves again with them pinned and a margin of 1 % on every row (``rounding_guard`` of ``blocks/ota.toml``), puts the sizes on the grid, pins them and solves for the bias, and fails if the drawn design misses a row at any of the 22 conditions. Without the margin, the solve of the drawn sizes found no bias on commit 3710223 (least excess 0.54 % in log space, between gbw and phase margin at tt); with it, the drawn design of the committed choice meets every row. ``gwaith-posy devices``, a CI stage after the sizing, simulates each sized transistor, M2 and M4 included, and each mirror alone at its predicted bias. On the design sized on commit 6897f68 (M3 two and M5 six fingers of 0.67 um), the three mirrors read current gains within 1.12 % of the predicted ratios, M5 3.0030 against 3.0037, where the design drawn by finger width read 21.7 % low. ``tests/test_ota_program.py`` holds the shared finger widths and the ratio of counts (``test_the_program_holds_each_mirror_at_one_finger_width``), the rounding (``test_rounding_keeps_whole_counts_and_one_finger_width_per_mirror``, ``test_a_count_past_its_span_is_held_to_the_span``) and the order of further count sets in both orders (``test_further_count_sets_move_the_count_nearest_a_half_first``). The pfet models read 15 to 18 % low in id at the 0.67 um fingers, now at M5 and M6 as at M3 (``gwaith:cases:ota_devices.*``).
   * - R16
     - M6 and M7 are in series but carry their own currents, which differ by 4.0 to 6.8 % at every condition.
     - medium
     - Devices in series carry one current variable at each condition, and the node between them is a result.
     - The program carries one current per series branch (M1 with M3, M2 with M4, M5 with M8, M6 with M7), and the tail current is the sum of the two halves. The bench holds OUT at the common mode, so M2's gate is a result, and the systematic offset is Vgs2 - Vgs1 of that operating point. ``tests/test_ota_program.py`` holds each branch to one current in the evaluation (``test_each_series_branch_carries_one_current``) and in the program (``test_the_program_holds_one_current_in_m6_and_m7``), and the systematic offset against a balanced half-circuit calculation within 5 % at tt and 1.62 V and at ss, -20 °C and 1.62 V (``test_the_systematic_offset_meets_the_balanced_half_circuit``). That calculation takes its slopes from the current models, because the separate gm fits differ from them by -20 to +39 % at the test's design (``gwaith:cases:id_slope``).
   * - R17
     - The sweep holds no odd finger counts above one and no Vsb above 0.75 V, and the held-out score never sees the design's finger geometry.
     - medium
     - Odd finger counts and Vsb planes to 1.4 V are swept, and the held-out score covers the committed design.
     - ``tests/test_models.py`` holds the typical models against direct ngspice operating points at seven fingers of 1.03 um, a held-out count, on the held-out Vsb plane of 1.05 V. The refit on commit 78ec940 reports cdb by finger parity, the errors per Vsb plane and the errors at the committed design's own finger widths and counts (``doc/model_error.md`` sections 4 and 5, ``gwaith-posy score``). The nfet's id at the held-out point (``gwaith:cases:held_out_id``), cdb at odd counts (``gwaith:cases:cdb_parity``) and the cells above 10 % (``gwaith:cases:model_error``) stay listed.
   * - R18
     - The interior-point path answers Infeasible for 20 of 42 random programs that SLSQP solves, and 131 of the 160 combinations that the OTA search dropped at typical were left undecided.
     - high
     - A stopped interior solve whose point passes the check is kept and polished by SLSQP, a least excess is judged by its sign against its absolute gap, an undecided search falls back to the SLSQP least-excess search, the first certified conflict is kept, and every reported optimum is confirmed by SLSQP within 1e-6 in the log objective.
     - ``tests/test_gp_draw.py`` solves the 22 cases of the two probe files on both paths to their least objective within 1e-6 and a fixed-seed draw of feasible and infeasible programs of its own. ``tests/test_gp.py`` covers the kept stop, the judgement of the excess just inside and just past its gap in both signs, the fallbacks, the first certified conflict in both orders and the confirmation just inside and just past its tolerance. ``make size`` on commit dbf2b5a left 6 of the 384 typical-stage combinations undecided, against 131 on commit acc2328, and ``doc/ota_sizing.md`` section 4 gives the decided counts (``gwaith:cases:solver_stops``).
   * - R19
     - A minimum-size MSEL leaves triode with PD at VDD, and so sets the top of the pixel's swing.
     - high
     - MSEL is sized at the kit's least length with its own consistency constraint, and the swing top is bounded where its gain falls to 0.7.
     - Not covered yet. The pixel readout is not built.
   * - R20
     - An ideal PD leaves out the coupling through Cgs(MSF) and the leakage of MR, which move the settling time and make the column creep.
     - high
     - The settling time is fitted on the whole pixel, and the final value is COL at 10.4 us after SEL rises in both the fit and the bench.
     - Not covered yet. The pixel readout is not built.
   * - R21
     - The follower's source reaches 1.32 V, above the swept Vsb span of the nfet models.
     - medium
     - Vsb planes go to 1.4 V, every program bounds Vsb to the swept span, and the pixel's prediction check adds ss and sf at 85 °C and 1.98 V.
     - The nfet models of commit 27048c5 hold Vsb planes to 1.4 V. ``tests/test_ota_program.py`` holds the OTA program's bound on the input pair's body term to the swept span that the model files record. The pixel program and its prediction check are not built yet.
   * - R22
     - One ngspice run costs 4 to 6 s of library load, so the 500-sample offset run does not fit the prediction check's budget on 2 cores.
     - medium
     - Monte Carlo samples are looped in one ngspice process per worker, and the flipped-exponent fault runs the typical part of the check only.
     - The sample part is covered in another form: ``gwaith-posy offset`` puts up to 50 copies of the cell in one deck, each drawing its own mismatch, as many as keep a deck within 2,000 instances (about 1.7 GB of ngspice, after 8 decks of 50 copies of 71 fingers ran out of memory), so one library load serves 25 samples of the committed design, and 500 samples took 62 s on 4 processes (commit 1c9c03f). The prediction check and its fault are not built yet, listed under ``gwaith:prediction:ota.offset``.
   * - R23
     - A model in total width and finger count carries the kit's bin structure as fit error, which is the 11 to 18 % low M3 current of R17.
     - medium
     - Every quantity except cdb and csb is fitted per finger in finger width and multiplied by the finger count.
     - ``tests/test_models.py`` holds the kit's current of eight fingers against two of the same 1.05 um width to their ratio of 4 within 0.1 % and the fitted id to it exactly, and shows the 1.38 and 0.69 steps at an equal total width of 8.4 um. ``tests/test_fit.py`` holds the per-finger outputs and the finger powers. The OTA program's mirrors are still drawn by finger width, which is R15.

6 Findings of the fourth turn
=============================

The fourth turn of the plan review raised nine findings (R24 to R32) from measurements of the program-sized OTA, of the kit's finger handling and of the engine, and from a reading of the revised plan. The table gives for each the fix that the plan holds and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - One kit instance of N fingers is not N fingers at a process corner, and Magic extracts one device per finger.
     - high
     - Every device is characterised, fitted, drawn and simulated as single-finger instances.
     - ``gwaith_posy/characterise.py`` sweeps kit instances of nf 1 only, and the 22 model files were refitted from them (commit d96086d), every quantity of one finger with no finger count as a variable. The decks of ``gwaith-posy devices``, ``gwaith-posy score`` and ``tests/test_models.py`` draw a device of N fingers as N single-finger instances. ``tests/test_models.py`` holds the model of seven 1.03 um fingers against seven single-finger instances at tt, ss and sf at 85 °C within the fit's reported error (``test_a_model_of_n_fingers_holds_against_n_single_finger_instances``), and keeps the case of the finding, sixteen 0.42 um fingers at L 0.5 um and sf, where one instance of nf 16 is 17.9 % (nfet) and 22.8 % (pfet) off the single fingers (``test_one_instance_of_n_fingers_leaves_the_fit_at_sf``). ``tests/test_mismatch.py`` covers the Pelgrom coefficients of single fingers by finger width. ``gwaith-posy offset`` (``make offset``) draws the committed sizing as a cell of single fingers and holds its predicted offset sigma against 500 mismatch samples at tt, 1.62 V and 27 °C: 3.721 mV against 3.780 mV predicted for the design of ``make size``, a ratio of 0.984 within the 16.2 % that R29 allows (``doc/ota_offset.md``, run on commit 1c9c03f; the design before it read 3.922 mV against 3.746 mV on commit 89199fa). ``tests/test_offset_mc.py`` holds one copy of its deck against the sign-off offset bench on the same cell without mismatch, checks that each copy draws its own mismatch and that a seed repeats it, and covers the ratio just inside and just past its allowance on both sides. The OTA schematic drawn finger by finger is covered with R28.
   * - R25
     - The sized OTA is never held against ngspice, and it missed gbw at 8 of 22 conditions.
     - high
     - ``make size`` ends with ``gwaith-posy check`` at every condition and calibrates the binding rows.
     - ``gwaith-posy check ota`` simulates a sizing as a cell of single fingers with the sign-off benches (ac, loop and swing, and the offset row as 40 copies of the offset bench in one deck with mismatch) at every condition of the limits file, and writes a table of prediction, ngspice figure, error and margin. It reads the rows, benches and figures from the limits file and the cell, ports and bench sources from the block module, and holds no OTA names of its own. ``make size`` ends with ``gwaith-posy size ota --calibrate`` (``gwaith_posy/calibrate.py``): each round re-solves the committed combination with the ratios so far, checks it, and scales the rows that bind in the program or stand below the 1 % guard in ngspice, at most three re-solves; a scaled program without a design keeps the met round of least current, or, with none, leaves the ratios in the block file and asks for a new search, which ``make size`` runs once. On commit 69a150b the search chose the committed combination in 1,438 s on 8 workers, and the rounds ran as ``signoff/pending`` row ``gwaith:cases:calibration_guard`` gives; round 0 (18.027 uA) is committed, met in ngspice at all 22 conditions with least margins of +0.56 % (gbw), +2.57 % (phase margin), +2.61 % (swing), +14.7 % (offset, 40 samples), +71.5 % (gain) and +70.0 % (current) (``doc/ota_sizing.md`` section 5; the record's commit reads 69a150b-dirty because the search had written its choice into ``blocks/ota.toml`` before). One check of 54 runs took 64 to 108 s on 8 processes, and the whole of ``make size`` 2,405 s. ``tests/test_check.py`` covers each limit just inside and just past it, a crashing bench, a missing figure, a garbled sizing and limits file, the bench's bias source, and the unity-gain frequency of the committed design at tt against gm2 gm6 / (2 pi gm4 Cout) from its own operating point; ``tests/test_calibration.py`` runs the rounds with a stand-in solve and check.
   * - R26
     - The SLSQP confirmation refuses an optimum below the interior-point stop, which left 9 of 100 feasible random programs undecided.
     - medium
     - A lower confirmed objective replaces the stopped point, and only a confirmation that ends above the interior objective is undecided.
     - ``gp.confirm`` keeps the lower optimum. ``tests/test_gp.py`` (``test_a_confirmation_above_the_interior_optimum_fails``) moves a stop 0.9e-6 and 1.1e-6 above and below the optimum: both stops above it are confirmed lower, one 0.9e-6 below is confirmed, and one 1.1e-6 below is undecided. ``tests/test_gp_draw.py`` solves every feasible case of the four probe files, the nine of the confirmation probe among them, on the tool's own sequence to its least objective within 1e-6 (``test_a_probe_case_reaches_its_best_objective_on_the_tools_sequence``), and ``doc/gp_benchmark.md`` section 4 counts that sequence on the benchmark draw.
   * - R27
     - Three lengths per L band leave two after the hold-out.
     - high
     - 16 lengths, four per band.
     - The sweep holds 16 lengths, four per band, and ``subspaces.check_lengths`` refuses a band of fewer than four or without its held-out interior length (``tests/test_subspaces.py``). The models of commit d96086d are fitted from that sweep.
   * - R28
     - A calibration from the schematic alone misses the wiring, and every finger instance carries a whole drain and source.
     - high
     - Ratios come from the extracted figures after the first sign-off, and each finger instance carries the layout's mean diffusion.
     - The diffusion part is covered. ``xschem/ota.sch`` draws every transistor as single-finger instances (a bus instance such as ``M1[3:0]``), each with the mean drain and source areas and perimeters per finger of its device in the layout. ``doc/ota_diffusion.md``, written by ``python -m gwaith_posy.ota_diffusion`` from the extracted netlist of a ``signoff run``, gives each device's totals, which equal the extracted ones for all ten devices, and ``tests/test_layout.py`` holds the schematic against that table. The models, the device check and the score take a row's ends as outer fingers and the rest as inner ones. The ratios of ``make size`` come from the check of R25 on the sized cell drawn finger by finger, at schematic level, and are committed in the calibration section of ``blocks/ota.toml`` with the limits file, the conditions and the run (``tests/test_calibration.py``: a section reads back and keeps the rest of the file, a garbled section is refused, and a ratio scales its row at its condition alone, the offset's mismatch part alone). Taking them from the extracted figures of the last sign-off's ``report.json`` belongs to the annotation and sign-off of the program-sized OTA, which has not been done, so that source is not covered.
   * - R29
     - An offset ratio from 40 samples carries 11 % of standard error.
     - high
     - The offset ratio comes from the 500-sample looped run.
     - ``gwaith-posy offset`` judges the sigma ratio of 500 samples against 10 % plus two standard errors (``tests/test_offset_mc.py``, just inside and just past on both sides), and the calibration of ``make size`` takes the offset ratio from 500 samples of the sized cell at the offset row's condition, never from the 40 of the check, with the standard error of sigma beside it (``gwaith_posy/calibrate.py``; ``tests/test_check.py`` covers the model-fault bar of 10 % plus two standard errors on both sides).
   * - R30
     - The re-solve of the committed combination cannot reach its one-minute budget on the measured profile.
     - high
     - The engine repair follows the profile, and where the re-solve still does not fit, CI checks that the committed point is the program's optimum.
     - One-term rows go to cvxopt's linear part, the matrices are handed over as whole arrays, and an interior round takes its multipliers from cvxopt's own duals (``doc/gp_benchmark.md`` section 5 gives the profiles before and after). The reduced KKT system is factored densely by SciPy in place of cvxopt's sparse chol2, and the rows' values, gradients and Hessian are summed over their nonzero entries. The re-solve took 280.9 s on 2 cores for the choice of commit 175219b (commit 68bbd16), 90.6 s for that of commit b3dcdcb (commit 6561588) and 59.5 s after these changes (commit c61231a, 55.4 s in a second run), within its minute by less than a tenth, so the re-solve stays in ``make resolve``, which writes ``blocks/ota.sizing.json``, and CI runs ``gwaith-posy size ota --committed``. That command builds the pinned-count and the drawn-size programs again from their recorded arguments, checks each recorded point with the recorded pieces against every constraint and its recorded multipliers to a KKT residual below 1e-6, and holds every evaluated figure at the 22 conditions to its committed value within 1e-6. ``tests/test_size_command.py`` covers the committed optima, a bias moved by 1 % either way, four garbled records, a missing record, and the KKT certificate of a small program with right, halved, extra and negative multipliers.
   * - R31
     - A designer's own limits file is solved without being checked, and its output does not say so.
     - high
     - Ratios apply only to the limits file that measured them, and a sizing for another limits file is marked unchecked until ``gwaith-posy check`` passes.
     - The ``--limits`` part is covered. ``gwaith-posy size ota --limits FILE`` solves the committed combination from a guess at that file's typical conditions with corner iteration, and ``--search`` searches its combinations into ``build/ota/``, never into the block file. Both say in their file and their printed line that the design is unchecked in ngspice. ``tests/test_size_command.py`` sizes ``tests/cases/limits/own_typical.limits.toml`` (one typical condition, rows other than the locked ones) to a design meeting its rows by the models, and ``own_unreachable.limits.toml`` (gbw at least 400 MHz) ends in one line that names ``gbw@tt``. The calibration ratios sit in a generated section of ``blocks/ota.toml`` that names the limits file which measured them; ``ota.load`` applies them to that limits file alone and refuses a section of another limits file or a ratio of a row that no condition holds (``tests/test_calibration.py``, ``test_the_ratios_apply_to_the_blocks_own_limits_alone`` and the two tests after it). ``gwaith-posy check ota --sizing FILE --limits FILE`` holds any sizing against ngspice at the conditions of its limits file and marks the file checked only when every row is met (``tests/test_check.py``, ``test_only_a_passing_check_marks_the_sizing_file_checked``). ``annotate`` is not built yet, so nothing refuses an unchecked sizing.
   * - R32
     - A missing figure passes silently, because a NaN ratio compares false both ways.
     - low
     - A missing or unparsed figure is a missed row and gives no ratio.
     - A run that crashes or prints no figure leaves each of its rows missed with the reason, and a row that no run served is missed (``tests/test_check.py``, ``test_a_crashing_bench_gives_no_figure_and_says_why``, ``test_a_bench_that_prints_no_figure_gives_none``, ``test_a_crashed_run_leaves_its_rows_missed_and_the_others_met``, ``test_a_row_that_no_run_served_is_missed``). A missing figure stops the calibration rounds before any ratio is taken (``test_a_missing_figure_gives_no_ratio_and_stops_the_rounds``).

7 Cases of the extracted first cut
==================================

A noise run on the extracted first cut, made outside the project's benches, found the case below. It is given in the form of section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The datasheet and the pending list called input_noise unmeasured, although the first cut misses it at every corner.
     - low
     - Both say that the first cut misses the row.
     - Not covered, because the noise bench is not built yet.
