CELLS := xo_bias xo_core xo_amp_reg xo_cap_bank xo_squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := xo_bias xo_core xo_amp_reg
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)

PACKAGES := numpy scipy matplotlib pytest
PYTHON_EXE ?= python3

.PHONY: all install netlists layout osc size crossings growth rise leakosc codestep loopstep datasheet test check clean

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

osc: install netlists layout
	signoff sim signoff/hooxal.toml osc --corner tt

# corner sizing, outside CI; the printout is committed beside the script
size: install netlists
	python3 -m hooxal.sizing --workers 8 --output hooxal/sizing_result.txt

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := refstart rneg bank squarer model
define crossing
signoff sim $(2) $(CROSSING_BENCHES) $(3) --samples 0 --out build/crossings/$(1) > build/crossings/$(1).log 2>&1
grep -v "not measured" build/crossings/$(1).log
endef

crossings: install netlists layout
	@mkdir -p build/crossings
	-$(call crossing,fast_hot_low_supply,signoff/hooxal.toml,--corner fast_hot --at vdd=1.62)
	-$(call crossing,slow_cold_high_supply,signoff/hooxal.toml,--corner slow_cold --at vdd=1.98)
	-$(call crossing,ss_low_passives,outside/passives.toml,--corner ss_low_passives)
	-$(call crossing,ff_high_passives,outside/passives.toml,--corner ff_high_passives)

# envelope growth from the start-up operating point against rneg's AC, outside CI
growth: install netlists layout
	signoff sim outside/growth.toml growth --corner tt --samples 0 --out build/growth/tt
	signoff sim outside/growth.toml growth --corner slow_cold --samples 0 --out build/growth/slow_cold

# the whole circuit's growth from about 20 mV to its steady amplitude against the model, outside CI;
# the two corners run side by side for three to four hours
rise: install netlists layout
	@mkdir -p build/rise
	signoff sim outside/growth.toml rise --corner tt --samples 0 --out build/rise/tt > build/rise/tt.log 2>&1 & tt=$$!; \
	signoff sim outside/growth.toml rise --corner slow_cold --samples 0 --out build/rise/slow_cold > build/rise/slow_cold.log 2>&1 & cold=$$!; \
	wait $$tt; first=$$?; wait $$cold; second=$$?; \
	cat build/rise/tt.log build/rise/slow_cold.log; test $$first -eq 0 -a $$second -eq 0

# the datasheet's plots from the model and rneg benches at the three corners, outside CI
RNEG_CODES := 0,8,16,24,32,40,48,56,63

datasheet: install netlists layout
	@mkdir -p build/datasheet doc/plots
	signoff sim signoff/hooxal.toml model --samples 0 -j 8 --out build/datasheet/model > build/datasheet/model.log 2>&1
	signoff sim signoff/hooxal.toml rneg --at code=$(RNEG_CODES) --samples 0 -j 8 --out build/datasheet/rneg > build/datasheet/rneg.log 2>&1
	python3 -m hooxal.datasheet build/datasheet doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout doc/plots/layout.png

# trim code changes from the equilibrium at fast_hot and full-scale ones at slow_cold, outside CI
codestep: install netlists layout
	signoff sim outside/codestep.toml codestep --corner fast_hot --at code=32 --at new_code=24 --samples 0 --out build/codestep/32_24
	signoff sim outside/codestep.toml codestep --corner fast_hot --at code=31 --at new_code=32 --samples 0 --out build/codestep/31_32
	signoff sim outside/codestep.toml codestep --corner slow_cold --at code=0 --at new_code=63 --samples 0 --out build/codestep/0_63
	signoff sim outside/codestep.toml codestep --corner slow_cold --at code=63 --at new_code=0 --samples 0 --out build/codestep/63_0

# the whole circuit at slow_cold with 1 nA of board leakage from XI to vss, outside CI
leakosc: install netlists layout
	signoff sim signoff/hooxal.toml osc --corner slow_cold --at leak=1n --samples 0 --out build/leakosc

# the amplitude loop's response to a step of the ESR at tt, outside CI; it runs for an hour or more
loopstep: install netlists layout
	signoff sim outside/loopstep.toml loopstep --corner tt --samples 0 --out build/loopstep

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
