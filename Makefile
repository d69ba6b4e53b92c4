PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# xschem keeps state under HOME, so an empty HOME gets one inside build/
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

LEAVES := beta_multiplier error_amp startup slope_ref cascode_bias output_slice range_driver mode_driver
CORE_LEAVES := beta_multiplier error_amp startup
BANK_LEAVES := output_slice range_driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(LEAVES:%=build/spice/%.spice)
# the blocks drawn in layout/, each by its own Magic script; the top cell places the leaves
LEAF_LAYOUTS := cgm_core mode_driver slope_ref cascode_bias output_bank
DRAWN := $(LEAF_LAYOUTS) cgm_bias
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CONFIG := signoff/cgm_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all kit netlists layout lvs_netlist picture deps main test signoff crossings mismatch300 sweep sweep_record plots clean

all: netlists layout lvs_netlist

kit:
	@test -d $(PDK_ROOT)/sky130A || { echo "the sky130A kit is not in PDK_ROOT=$(PDK_ROOT); install it there or set PDK_ROOT" >&2; exit 1; }

netlists: $(NETLISTS)

layout: $(DRAWN:%=build/gds/%.gds)

lvs_netlist: build/spice/cgm_core.spice build/spice/cgm_bias.spice

# parallel xschem runs need a private undo store
build/spice/%.spice: design/%.sch | kit
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice $<
	@test -s $@

# real .subckt lines for LVS, without the junction areas that the simulated netlists keep
build/lvs/%.spice: design/%.sch | kit
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_netlist 1' -o build/lvs $<
	@test -s $@

build/spice/cgm_core.spice: design/cgm_core.spice $(CORE_LEAVES:%=build/lvs/%.spice)
	@mkdir -p build/spice
	cat $^ > $@

build/spice/output_bank.spice: design/output_bank.spice $(BANK_LEAVES:%=build/lvs/%.spice)
	@mkdir -p build/spice
	cat $^ > $@

# Magic prints harmless errors on every run, so its output goes to build/magic_CELL.log and is
# shown only when Magic fails; the old GDS is removed first, so that a run that writes none fails
build/gds/%.gds: layout/%.tcl layout/lib.tcl | kit
	@mkdir -p build/gds
	@rm -f $@
	@echo "magic $< > build/magic_$*.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/magic_$*.log 2>&1 || { cat build/magic_$*.log >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@ (build/magic_$*.log)" >&2; exit 1; }

# the top cell reads the m3 trunk under every port of the leaves, and Magic writes its LEF beside the GDS
build/gds/ports.tcl: layout/ports.py $(LEAF_LAYOUTS:%=build/gds/%.gds)
	$(LAYOUT_PYTHON) layout/ports.py $@ $(filter %.gds,$^)

build/gds/cgm_bias.gds: build/gds/ports.tcl $(LEAF_LAYOUTS:%=build/gds/%.gds)

# the wire loads are ideal capacitors, which fail LVS, so the top cell's schematic leaves them out
build/spice/cgm_bias.spice: design/cgm_bias.spice build/spice/cgm_core.spice build/spice/output_bank.spice $(addprefix build/lvs/,slope_ref.spice cascode_bias.spice mode_driver.spice)
	@mkdir -p build/spice
	grep -v '^Cwire' design/cgm_bias.spice | cat - $(filter-out design/%,$^) > $@

# needs KLayout's Python module, as in $PYTHON_EXE
picture: build/gds/cgm_core.gds
	$(or $(PYTHON_EXE),python3) layout/picture.py

clean:
	rm -rf build

# installs the Python packages only where one is missing; a python3 that its distribution
# manages (PEP 668) takes them only when told so
deps:
	@python3 -c 'import numpy, scipy, pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check -r requirements.txt \
		|| python3 -m pip install -q --disable-pip-version-check --break-system-packages -r requirements.txt

main: all deps
	signoff sim $(CONFIG) iout --corner tt
	signoff sim $(CONFIG) gmr --corner tt --samples 0

test: deps
	python3 -m pytest -q tests

signoff: all
# every configuration runs, and the target fails if any did not pass or end open
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside CI: every bench once at the crossings of the specification's ranges, and the
# schematic's device margins there
JOBS ?= 3
CROSSINGS := ss_cold_res_low,ff_hot_res_high,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high
CROSSING_BENCHES := iout gmr line supply startup zero_state loop range noise supply_ripple supply_step output_resistance powerdown slope slope_loop code_step brownout pins

# signoff sim exits non-zero when a row misses or a run fails; the report is written all the
# same, shows each failed run, and the target then fails with signoff's status
crossings: all deps
	@mkdir -p build
	status=0; \
	echo "signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS)" > build/crossings.log; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings -j $(JOBS) >> build/crossings.log 2>&1 || status=$$?; \
	echo "signoff sim crossings/crossings.toml margins --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSINGS) --at range=0 --at output_high=0 -j $(JOBS)" > build/crossings_margins.log; \
	signoff sim crossings/crossings.toml margins --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSINGS) --at range=0 --at output_high=0 --out build/crossings_margins -j $(JOBS) >> build/crossings_margins.log 2>&1 || status=$$?; \
	python3 crossings/report.py build/crossings.log build/crossings_margins.log > build/crossings_runs.md && cp build/crossings_runs.md doc/crossings_runs.md || status=1; \
	exit $$status

# outside CI: 300 fixed-seed samples at tt and at the worst corners of the mismatch rows, out1 at
# 0.4 V and range 0 (doc/design_notes.md). The gmr bench also prints the tt-only row gmr_typical,
# which --corner judges at ss_cold and ff_cold too, so signoff sim reports it missed there and exits 1
MISMATCH_CORNERS := tt,ss_cold,ff_cold

mismatch300: all deps
	signoff sim $(CONFIG) mismatch gmr --corner $(MISMATCH_CORNERS) --samples 300 --at range=0 --at output_high=0 --out build/mismatch300 -j $(JOBS) > build/mismatch300.log 2>&1; \
	status=$$?; grep '^row' build/mismatch300.log; exit $$status

# outside CI: the model from -40 C to 125 C in 5 C steps at each locked corner, beside whole-circuit
# runs at -40 C, 27 C and 125 C at both supply ends (doc/model_sweep.md); a corner whose run fails
# is listed there and the target fails
LOCKED := tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORD_JOBS ?= 5

# signoff records no commit, so each run folder of make sweep and make plots gets the file commit,
# which doc/plots.py names on the pictures drawn from it
RUN_COMMIT = python3 -c 'from model.records import source_commit; print(source_commit())'

sweep: all deps
	@mkdir -p build
	status=0; \
	signoff sim model/sweep.toml sweep --corner $(LOCKED) --out build/sweep -j $(RECORD_JOBS) > build/sweep.log 2>&1 || status=$$?; \
	$(RUN_COMMIT) > build/sweep/commit || status=1; \
	python3 -m model.report build/sweep doc/model_sweep.md || status=1; \
	exit $$status

sweep_record:
	@test -d build/sweep/spec/sweep || { echo "make plots reads the model's long record in build/sweep; run make sweep first" >&2; exit 1; }

# the datasheet's curves (doc/*.png) from the model's long record and from start-up, range,
# supply-ripple, power-down and slope runs at the locked corners; needs matplotlib (doc/requirements.txt)
plots: sweep_record all deps
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check -r doc/requirements.txt \
		|| python3 -m pip install -q --disable-pip-version-check --break-system-packages -r doc/requirements.txt
	signoff sim $(CONFIG) startup --corner $(LOCKED) --at range=0 --out build/plots/startup -j $(RECORD_JOBS) > build/plots.log 2>&1
	$(RUN_COMMIT) > build/plots/startup/commit
	signoff sim $(CONFIG) range --corner $(LOCKED) --at output_high=0 --out build/plots/range -j $(RECORD_JOBS) >> build/plots.log 2>&1
	$(RUN_COMMIT) > build/plots/range/commit
	signoff sim $(CONFIG) supply_ripple --corner $(LOCKED) --at range=0 --at output_high=0 --out build/plots/supply_ripple -j $(RECORD_JOBS) >> build/plots.log 2>&1
	$(RUN_COMMIT) > build/plots/supply_ripple/commit
# --corner judges the tt-only power-down rows at every corner too and signoff sim then exits 1, so
# that status is not the plot's; doc/plots.py fails on a missing or garbled trace
	-signoff sim $(CONFIG) powerdown --corner $(LOCKED) --at range=0 --out build/plots/powerdown -j $(RECORD_JOBS) >> build/plots.log 2>&1
	$(RUN_COMMIT) > build/plots/powerdown/commit
	signoff sim $(CONFIG) slope --corner tt --out build/plots/slope > build/plots_slope.log 2>&1
	$(RUN_COMMIT) > build/plots/slope/commit
	python3 doc/plots.py build/plots build/sweep doc

