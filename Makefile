# Omega-Timebase build and test targets

export PDK ?= ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/omega_timebase.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))

BENCH ?= lock
CORNER ?= tt

.PHONY: all netlists bench signoff test check pending clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable config folder, and an empty HOME has none
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# every configuration in signoff/, whole, then the open items
check: netlists test
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
