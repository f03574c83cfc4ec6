CELLS := xo_bias xo_core xo_amp_reg xo_cap_bank xo_squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists osc test check clean

all: osc

netlists: $(NETLISTS)

# xschem comments out the top .subckt; restore it so that plain ngspice decks can include the cell
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@! grep -i "error" build/xschem/$*.log
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q "^\.subckt $* " $@

osc: netlists
	signoff sim signoff/hooxal.toml osc --corner tt

test:
	python3 -m pytest -q tests

check: netlists test
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
