CELLS := xo_bias xo_core xo_amp_reg xo_cap_bank xo_squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := xo_bias xo_core
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)

PACKAGES := numpy scipy matplotlib pytest

.PHONY: all install netlists layout osc test check clean

all: install osc

# the Python packages that the benches and tests import
install: build/packages.stamp

build/packages.stamp:
	@mkdir -p build
	python3 -m pip install -q --disable-pip-version-check $(PACKAGES)
	@touch $@

netlists: $(NETLISTS)

# xschem comments out the top .subckt; restore it so that plain ngspice decks can include the cell
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@! grep -i "error" build/xschem/$*.log
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q "^\.subckt $* " $@

layout: $(LAYOUTS)

# the scripts write into the working directory, and a script that stops halfway leaves no GDS
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@! grep -i "error" build/layout/$*.log
	@test -s $@

osc: install netlists
	signoff sim signoff/hooxal.toml osc --corner tt

test: install
	python3 -m pytest -q tests

check: netlists layout test
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
