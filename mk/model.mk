# Real-number model: tests of its tuning law

MODEL_BUILD := build/model

.PHONY: test-model

$(MODEL_BUILD)/model_law_tb.vvp: tests/model/model_law_tb.sv model/huivcoadc_model.sv $(sort $(wildcard rtl/*.sv))
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s model_law_tb -o $@ tests/model/model_law_tb.sv model/huivcoadc_model.sv $(sort $(wildcard rtl/*.sv))

# Checks of the law against known answers, closing with "N passed, N failed"
test-model: $(MODEL_BUILD)/model_law_tb.vvp
	tclsh tests/model/run.tcl $(MODEL_BUILD)/model_law_tb.vvp
