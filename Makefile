# impmonitorfilter build and checks

TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/filter.toml
OWN := benches/own.toml

include mk/rtl.mk

.PHONY: all design networks layout test passband stopband ota-gain ota-step clockgen test-path prefilter testbuf-wake powerup settle-reltol tone-reltol crossings own-rules clean

all: design networks rtl layout

# capacitor synthesis, writes circuits/capacitors.spice, design/realised.tcl and design/report.txt
design:
	$(TCLSH) design/synth.tcl

# loop-bench networks cut from the stage netlists
networks:
	$(TCLSH) benches/loop_networks.tcl

# high-Q biquad drawn from the kit's generators into build/layout
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/biquad_hq.tcl < /dev/null > magic.log 2>&1
	grep -q '^layout: done' build/layout/magic.log || { tail -30 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/biquad_hq.gds
	$(SIGNOFF) extract signoff/biquad_hq.toml biquad_hq -D simulated= --out build/signoff/extract
	$(TCLSH) layout/reduce_netlist.tcl build/extracted/biquad_hq.spice build/extracted/biquad_hq_simulated.spice

# unit tests, generated-file check, then every sign-off configuration
test: all
	$(TCLSH) tests/run.tcl

# main job: synthesis, then the whole-circuit passband run at tt with its plot
passband: all
	$(SIGNOFF) sim $(CONFIG) passband --corner tt
	$(TCLSH) scripts/plot_passband.tcl

stopband: all
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) stopband --corner $$corner; done

# block benches without a locked row, outside CI
ota-gain: all
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) ota_gain --corner $$corner --at temp=-40,95; done

# large summing-node kick in the ota4 position, then the catch at rest with mismatch
ota-step: all
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(OWN) ota_step --corner $$corner --at temp=-40,95; \
	    $(SIGNOFF) sim $(OWN) catch_rest --corner $$corner --at temp=-40,95; done

clockgen: all
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) clockgen --corner $$corner; done

test-path: all
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) test_path --corner $$corner; done

# prefilter pole with the input buffer attached, tt at its own 27 C, then every corner at both ends
prefilter: all
	$(SIGNOFF) sim $(OWN) prefilter --corner tt
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) prefilter --corner $$corner --at temp=-40,95; done

# test buffer wake-up after test_en and its leakage while disabled
testbuf-wake: all
	for corner in ss_cold tt ff_hot; do $(SIGNOFF) sim $(OWN) testbuf_wake --corner $$corner --at temp=-40,95; done

# supply ramp from zero with the clock running
powerup: all
	for corner in ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) powerup --corner $$corner; done

# tone benches at a tenfold tighter RELTOL, to compare with the sign-off's figures
tone-reltol: all
	$(SIGNOFF) sim $(OWN) passband_reltol --corner tt
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(OWN) stopband_reltol --corner $$corner; done

# settle bench at a tenfold tighter RELTOL, to compare with the sign-off's figures
settle-reltol: all
	$(SIGNOFF) sim $(OWN) settle_reltol --corner tt --at temp=-40

# each block's shortest bench at the crossings, four benches at a time, one record a run in
# build/crossings; the corners of one bench run one after the other because they share its folder
CROSSING_BENCHES := loop ota_gain inbuf inbuf_follow testbuf testbuf_follow testbuf_wake prefilter clockgen settle
CROSSING_CORNERS := ff_low ss_bcs ff_wcs
crossings: all
	mkdir -p build/crossings
	echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	    'for corner in $(CROSSING_CORNERS); do $(SIGNOFF) sim benches/crossings.toml BENCH --corner $$corner --at temp=-40,95 \
	    > build/crossings/BENCH.$$corner.txt 2>&1; echo "BENCH $$corner exit $$?"; done'

# own checks of LU.b and the wide-metal spacing rules on the drawn high-Q biquad
own-rules:
	$(TCLSH) layout/rules/own_rules.tcl -reports build/layout/own_rules build/layout/biquad_hq.gds biquad_hq

clean:
	rm -rf build
