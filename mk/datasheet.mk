# Datasheet from the last sign-off run

SIGNOFF_BUILD := build/signoff

.PHONY: datasheet

# Sign off a configuration when no run is left in the build
$(SIGNOFF_BUILD)/%/report.json:
	$(MAKE) --no-print-directory all
	signoff run signoff/$*.toml

datasheet: $(foreach config,huivcoadc vco_pair frontend bias_ref,$(SIGNOFF_BUILD)/$(config)/report.json)
	tclsh doc/datasheet/generate.tcl $(SIGNOFF_BUILD) doc/datasheet
