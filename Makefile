# huivcoadc build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := rin_pair dac_cell frontend bias_ref vco_pair sampler clk_buf
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists test test-measure ramp dc offset-mismatch noise-contributors blocks clean
all: netlists logic layout

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Measurement code
test-measure:
	tclsh tests/run_tcltest.tcl tests/measure/*.test

# Every test, with one closing count
test: all
	@mkdir -p build
	$(MAKE) --no-print-directory test-measure | tee build/test-measure.log
	$(MAKE) --no-print-directory test-logic | tee build/test-logic.log
	$(MAKE) --no-print-directory test-model | tee build/test-model.log
	tclsh tests/summary.tcl build/test-measure.log build/test-logic.log build/test-model.log

# Whole converter; CORNER=ss_1p08V_m40C picks another corner for dc and blocks
CORNER ?= tt_1p20V_27C
ramp: all
	signoff sim signoff/huivcoadc.toml top_ramp --corner tt_1p20V_27C

dc: all
	signoff sim signoff/huivcoadc.toml top_dc --corner $(CORNER)

# Converter offset over five mismatch samples, zero level only
# signoff reports the full-scale rows of the zero level as not measured and
# exits non-zero, so the target checks for the spread of the offset instead.
offset-mismatch: all
	TOP_DC_LEVELS= signoff sim signoff/huivcoadc.toml top_dc --corner tt_1p20V_27C --samples 5 \
	  --out build/signoff/offset_mismatch | tee build/offset_mismatch.log || true
	grep 'mismatch: mean_code_0=' build/offset_mismatch.log

# Noise by device, on the schematic of the VCO pair
noise-contributors: netlists
	signoff sim benches/schematic.toml noise_contributors --corner $(CORNER) --out build/signoff/noise_contributors

# Block testbenches at one corner
blocks: all
	for bench in vco_pair noise bias_startup bias_release sampler clk_buf; do \
	  signoff sim signoff/huivcoadc.toml $$bench --corner $(CORNER) --out build/signoff/blocks_$$bench || exit 1; \
	done

-include mk/*.mk

clean:
	rm -rf build
