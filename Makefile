LEAVES := beta_multiplier error_amp startup cascode_bias output_slice range_driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/spice/%.spice)
CONFIG := signoff/cgm_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists main test signoff clean

all: netlists

netlists: $(NETLISTS)

# parallel xschem runs need a private undo store
build/spice/%.spice: design/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice $<
	@test -s $@

clean:
	rm -rf build

main: netlists
	signoff sim $(CONFIG) iout --corner tt
	signoff sim $(CONFIG) gmr --corner tt --samples 0

test:
	python3 -m pytest -q tests

signoff: netlists
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
