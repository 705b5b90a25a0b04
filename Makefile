# ----------------------------------------------------------------------
# Makefile   Build, sign-off and test of gwaith-posy
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

# BLAS as in gwaith_posy/__init__.py, set here too for test files that
# load NumPy before the package
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS      = 1
export OPENBLAS_CORETYPE    = Haswell

BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

BLOCKS   := ota
BENCHES  := ac loop swing offset step icmr

XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

CELL_NETLISTS  := $(BLOCKS:%=$(BUILD)/netlist/%.spice)
BENCH_NETLISTS := $(BENCHES:%=$(BUILD)/benches/%.spice)

.PHONY: all ota mc icmr netlists layout views results models models-corners models-score ota-sizing resolve devices offset check size size-exhaustive benchmark test unit venv lock probes clean
.DELETE_ON_ERROR:

all: ota

# ----------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------

DEVICES     := nfet_01v8 pfet_01v8
CORNERS     := tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot
JOBS        ?= 2
GWAITH_POSY := $(VENV)/bin/gwaith-posy

# Typical models, committed
models: venv
	for device in $(DEVICES); do \
	  $(GWAITH_POSY) characterise $$device --corner tt --jobs $(JOBS) && \
	  $(GWAITH_POSY) fit $$device --corner tt --jobs $(JOBS) || exit 1; \
	done

# The ten extreme process and temperature pairs, after the typical ones
models-corners: venv
	for corner in $(CORNERS); do \
	  for device in $(DEVICES); do \
	    $(GWAITH_POSY) characterise $$device --corner $$corner --jobs $(JOBS) && \
	    $(GWAITH_POSY) fit $$device --corner $$corner --jobs $(JOBS) || exit 1; \
	  done; \
	done

# The models at the committed OTA design's own finger widths and counts
models-score: ota-sizing
	$(GWAITH_POSY) score --design build/ota/sizing.json --jobs $(JOBS)

# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

SIZE_JOBS ?= 8

# The committed optimum checked without a solve, in CI (design review R30)
ota-sizing: venv
	$(GWAITH_POSY) size ota --committed

# The committed combination re-solved and recorded, never run by CI
resolve: venv
	$(GWAITH_POSY) size ota --record blocks/ota.sizing.json

# Each sized transistor and mirror alone in ngspice at its predicted bias
devices: venv
	$(GWAITH_POSY) devices

# Offset sigma of the sized OTA against 500 mismatch samples, never run by CI
offset: ota-sizing
	$(GWAITH_POSY) offset --jobs $(JOBS)

# Staged sub-space search, never run by CI; writes the choice into blocks/ota.toml,
# then checks the re-solve in ngspice and scales its binding rows (plan section 3.3).
# Exit status 3: the choice has no design with the ratios measured, so search again.
size: venv netlists
	$(GWAITH_POSY) size ota --search staged --jobs $(SIZE_JOBS)
	$(GWAITH_POSY) size ota --calibrate --record blocks/ota.sizing.json --jobs $(SIZE_JOBS) || { \
	  test $$? -eq 3 && \
	  $(GWAITH_POSY) size ota --search staged --jobs $(SIZE_JOBS) && \
	  $(GWAITH_POSY) size ota --calibrate --record blocks/ota.sizing.json --jobs $(SIZE_JOBS); }
	$(PYTHON) -m gwaith_posy.sizing_report ota

# The sized OTA in ngspice at every condition, never run by CI
check: ota-sizing netlists
	$(GWAITH_POSY) check ota --jobs $(SIZE_JOBS)

# Every searched combination with corner iteration, never run by CI
size-exhaustive: venv
	$(GWAITH_POSY) size ota --search exhaustive --jobs $(SIZE_JOBS)

# Random programs on both solver paths, never run by CI; writes doc/gp_benchmark.md
benchmark: venv
	$(PYTHON) -m gwaith_posy.benchmark

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

netlists: $(CELL_NETLISTS) $(BENCH_NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# A bench netlist holds the cell's subcircuit, so it follows the schematic too
$(BUILD)/benches/%.spice: benches/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) $<
	@test -s $@

# xschem exits without a netlist when HOME has no .xschem folder
$(HOME)/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

layout: $(BLOCKS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/%.tcl $(BUILD)/netlist/%.spice $(wildcard layout/*.tcl)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/magic/$*
	cd $(BUILD)/magic/$* && NETLIST=$(CURDIR)/$(BUILD)/netlist/$*.spice \
	  GDS=$(CURDIR)/$(BUILD)/gds/$*.gds LEF=$(CURDIR)/$(BUILD)/lef/$*.lef \
	  $(MAGIC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -40 magic.log; exit 1; }
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef

# Committed views, held against the built ones by signoff's rebuilt check
views: layout
	for block in $(BLOCKS); do cp $(BUILD)/lef/$$block.lef views/lef/$$block.lef; done

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

# The commit is written down for the datasheet tables of this run
ota: netlists layout
	git describe --always --dirty > $(BUILD)/ota.commit
	signoff run signoff/ota.toml

# Offset over 500 samples on the extracted layout, never run by CI
MC_SAMPLES := 500

mc: netlists layout venv
	@mkdir -p $(BUILD)/mc
	{ signoff --version; git describe --always --dirty; } > $(BUILD)/mc/ota.run
	signoff sim signoff/ota.toml offset --corner tt --at vdd=1.62 --samples $(MC_SAMPLES) --out $(BUILD)/mc/ota
	$(PYTHON) -m gwaith_posy.montecarlo ota --samples $(MC_SAMPLES)

# Follower input range at the output_swing row's corners, never run by CI
ICMR_CORNERS := tt,tt_1v62_cold,tt_1v62_hot,ss_1v62_cold,ss_1v62_hot,ff_1v62_cold,ff_1v62_hot,sf_1v62_cold,sf_1v62_hot,fs_1v62_cold,fs_1v62_hot

icmr: netlists layout venv
	@mkdir -p $(BUILD)/icmr
	{ signoff --version; git describe --always --dirty; } > $(BUILD)/icmr/ota.run
	signoff sim signoff/ota.toml icmr --corner $(ICMR_CORNERS) --at vdd=1.62 --out $(BUILD)/icmr/ota
	$(PYTHON) -m gwaith_posy.inputrange ota --corners $(ICMR_CORNERS) --vdd 1.62

# Datasheet tables from the last sign-off run, never run by CI
results: venv
	for block in $(BLOCKS); do $(PYTHON) -m gwaith_posy.results $$block; done

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) --version
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# One test worker per core of the process's affinity, each test file on one worker
unit: venv netlists
	$(PYTHON) -m pytest -q -n auto --dist loadscope tests

# Each stage prints its time, and the pending list is printed whatever the verdict.
TEST_STAGES := venv netlists layout unit ota-sizing devices ota

test:
	@status=0; \
	for stage in $(TEST_STAGES); do \
	  start=$$(date +%s); \
	  echo "==== stage $$stage"; \
	  $(MAKE) --no-print-directory $$stage || status=$$?; \
	  echo "==== stage $$stage took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || break; \
	done; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------
# Maintenance
# ----------------------------------------------------------------------

# CI never calls this; signoff's lock check compares the copies itself
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Cases found by review runs, copied unchanged as test fixtures
probes:
	cp ../shared/probes/*.json tests/fixtures/

clean:
	rm -rf $(BUILD)
