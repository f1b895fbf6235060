# impmonitorfilter build and checks

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/filter.toml

include mk/rtl.mk

.PHONY: all design test test-tcl signoff passband clean

all: design rtl

# capacitor synthesis, writes circuits/capacitors.spice and design/realised.tcl
design:
	$(TCLSH) design/synth.tcl

# unit tests of the synthesis and of the measurement library, then sign-off
test: all
	$(TCLSH) tests/run.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG)

# main job: synthesis, then the whole-circuit passband run at tt with its plot
passband: all
	$(SIGNOFF) sim $(CONFIG) passband --corner tt
	$(TCLSH) scripts/plot_passband.tcl

clean:
	rm -rf build
