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

# crossings of the specification's ranges, outside CI
CROSSINGS := crossings/omega_crossings.toml
CROSSING_CORNERS := ss_hot_low ff_cold_low sf_typ fs_typ ss_bcs_cold_low ff_wcs_cold_low
CROSSING_BENCHES := rc_frame dac_codes divider_codes ota_dc ota_slew integrator_park vco_tune vco_step phase_timing
CROSSING_LOCK_CORNERS := ss_bcs_cold_low ff_wcs_cold_low
CROSSING_RAMP_CORNERS := ff_wcs_cold_low

.PHONY: all netlists bench signoff test check pending crossings clean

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

# every block bench at every crossing, the VCO ramp and the lock run at the worst ones; logs in build/crossings
crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -h "^$$bench $$corner" build/crossings/$$bench.$$corner.log || { echo "$$bench $$corner: no result"; status=1; }; \
	  done; \
	done; \
	for corner in $(CROSSING_RAMP_CORNERS); do \
	  signoff sim $(CROSSINGS) vco_ramp --corner $$corner > build/crossings/vco_ramp.$$corner.log 2>&1 || status=1; \
	  grep -h "^vco_ramp $$corner" build/crossings/vco_ramp.$$corner.log || { echo "vco_ramp $$corner: no result"; status=1; }; \
	done; \
	for corner in $(CROSSING_LOCK_CORNERS); do \
	  signoff sim $(CROSSINGS) lock --corner $$corner > build/crossings/lock.$$corner.log 2>&1 || status=1; \
	  grep -h "^lock $$corner" build/crossings/lock.$$corner.log || { echo "lock $$corner: no result"; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
