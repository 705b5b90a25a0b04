# gwaith-posy

gwaith-posy sizes SKY130 analog blocks by geometric programming on sub-space max-monomial models of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, fitted from ngspice, and then draws, lays out and signs off what it sized. It is written for image-sensor designers who want a block that keeps its margin at the 1.62 V slow corner and after Monte Carlo, not only at typical.

The first release covers two column-readout blocks, the conventional symmetrical OTA used as the CDS amplifier (1 pF load) and the 3T pixel source follower with its column current source. The method and the flow are described in the project's architecture plan. The specification of each block is the locked `signoff/BLOCK.limits.toml`.

## 1 State

The OTA is drawn as a first cut sized by hand calculation (`doc/ota.md`), laid out by a Magic generator and run through sign-off in CI on its layout extracted with wire resistance. Both devices are characterised in ngspice and fitted as sub-space max-monomial models at the typical corner and the ten extreme process and temperature pairs (`models/`), with their held-out error in `doc/model_error.md`. Every model is of one finger, swept as a kit instance of nf 1, and a device of N fingers is N such instances in the models, the schematic and every deck, as the layout extracts it. The diffusion capacitances are fitted for inner and outer fingers apart, and the nfet models carry the body bias up to Vsb = 1.4 V (`doc/models.md`). The OTA's geometric program (`gwaith_posy/blocks/ota.py`, facts in `blocks/ota.toml`) sizes the block for least supply current over the corners, and `doc/ota_sizing.md` gives its design and why it is what it is. The devices of each mirror share one finger width, so each ratio is one of whole finger counts, and the rounded counts and then the drawn sizes are pinned and solved again before a design is reported. Every program is solved in log space. Each active-piece round goes to cvxopt's primal-dual GP solver, which takes the one-term rows as linear inequalities, factors its KKT system densely through SciPy and gives its duals as the multipliers, and a stalled round falls back to scipy's SLSQP only on programs of at most 400 columns. Every optimum that the tool reports or commits (`build/ota/sizing.json`, `blocks/ota.sizing.json` and the search's choice) is solved again by SLSQP, warm-started from that point. A lower SLSQP optimum replaces it, and one more than 1e-6 above it in the log objective leaves the solve undecided. The re-solve of the committed combination took 59.5 s on 2 cores on commit c61231a and 74.7 s for the choice on the single-finger models, about its budget of 1 minute, so it is recorded outside CI with both of its optima (`make resolve`), and CI checks that each recorded point is still its program's optimum on the models in the tree. A designer's own limits file is sized with `gwaith-posy size ota --limits FILE` from a guess. `make size` ends with `gwaith-posy check ota`, which simulates the re-solved design as a cell of single fingers with the sign-off benches at every condition of the limits file, and scales each binding row by its ratio of ngspice to the models at the conditions where it binds, at most three re-solves (plan section 3.3). The ratios are committed in a generated section of `blocks/ota.toml` for the block's own limits file alone, the CI re-solve uses them without simulating, and `doc/ota_sizing.md` section 5 gives the check of the committed design. A sizing for a designer's own limits file is unchecked until `gwaith-posy check ota --sizing FILE --limits FILE` passes on it. The schematic still carries the first cut until it is annotated with the program's sizes. The pixel block and the hand-over views are not built yet. Every unmet row, cell, fault and view is listed in `signoff/pending`, which CI prints.

## 2 Required tools

The tools below must be on the PATH. They come with the project's machine image, and `.ci/run` stops with a list of what is missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off (`signoff help`) |
| ngspice 45 | simulation of benches and device sweeps |
| xschem | schematics, symbols and bench netlists |
| Magic, netgen, KLayout | layout generation, extraction, DRC and LVS |
| Python 3.11 or later | the `gwaith_posy` package and its tests; the machine image's own `python3` (3.13) builds the virtual environment |

The SKY130 kit is read from `$PDK_ROOT/sky130A` (default `/opt/pdk`).

Only a run of `signoff run signoff/BLOCK.toml` whose last line is `SIGNOFF PASS` signs a block off. `SIGNOFF OPEN` means that everything still failing is on the pending list, and is not a sign-off.

## 3 Commands

Two commands do all the set-up on a fresh machine. Each builds what it needs from the committed sources.

| command | does |
|---|---|
| `make ota` | netlists, layout and `signoff run signoff/ota.toml` of the OTA |
| `make test` | what CI runs: a virtual environment under `build/`, netlists, layouts, the pytest suite, the committed OTA optimum checked on the models in the tree (`gwaith-posy size ota --committed`, writing `build/ota/sizing.json`), each sized transistor and mirror alone in ngspice at its predicted bias (`gwaith-posy devices`, writing `build/ota/devices.md`), the OTA sign-off, and a print of `signoff/pending` |

Smaller targets are `make netlists`, `make layout` and `make unit` (pytest alone, one pytest-xdist worker per core that the process may use, each test file or class on one worker). `make mc` runs the offset bench on 500 mismatch samples and `make icmr` the follower's input range at the 1.62 V corners, both through `signoff sim` on the extracted layout and outside CI, and each writes its table into `doc/ota.md`. `make models` characterises and fits both devices at the typical corner, and `make models-corners` at the ten extremes after it, with `JOBS` workers. `make models-score` sizes the OTA on those models and scores them at its own finger widths and counts at every corner, for section 5 of `doc/model_error.md`. `make offset` draws the committed sizing as a cell of single fingers and holds its predicted offset sigma against 500 mismatch samples in ngspice, up to 50 copies of the cell a deck, and writes `doc/ota_offset.md`. `make check` holds the committed sizing against ngspice at every condition and writes `build/ota/check.md`. `make size` runs the staged sub-space search of the OTA program on `SIZE_JOBS` workers and writes its choice into `blocks/ota.toml`, then re-solves, checks and scales the choice (`gwaith-posy size ota --calibrate`) into `blocks/ota.sizing.json` and the calibration section of `blocks/ota.toml`, searches once more where the choice has no design with the ratios measured, and regenerates `doc/ota_sizing.md`; `make resolve` re-solves the committed choice alone into `blocks/ota.sizing.json`, and `make size-exhaustive` solves every searched combination with corner iteration for comparison. `make benchmark` solves a fixed random draw of programs on both solver paths and writes `doc/gp_benchmark.md`, with the profiles of the re-solve recorded in `doc/gp_profile.toml`. None of these runs in CI. Four further targets write committed files and are never run by CI. `make views` copies the built LEF into `views/`, `make results` writes the sign-off tables of the last `make ota` into the datasheet, `make lock` refreshes the copies of the locked specification from `../shared/lock`, and `make probes` copies the cases found by review runs from `../shared/probes` into `tests/fixtures/`.

## 4 Repository

The folders follow the flow.

| folder | holds |
|---|---|
| `gwaith_posy/` | the Python package and the `gwaith-posy` command |
| `blocks/` | settings of the fit (`fit.toml`), the facts, program settings and chosen sub-spaces of each block (`ota.toml`) and its recorded optima (`ota.sizing.json`) |
| `models/` | fitted device models and the sub-space map, generated by `make models` |
| `xschem/` | block schematics, symbols and `xschemrc` |
| `benches/` | xschem testbenches, one per measurement |
| `layout/` | Magic Tcl layout generators |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `views/` | committed hand-over views such as the LEF |
| `doc/` | datasheets and the design review table |
| `tests/` | pytest suites, with `cases/`, `fixtures/` and `faults/` |

The folder `cace/` (CACE datasheets) comes with the stage that writes it. Built files go to `build/` and are never committed.
