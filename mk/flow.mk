# adc_logic through the stock OpenROAD flow, outside make all

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= build/flow
FLOW_CORES ?= 2
FLOW_RUN = $(abspath $(FLOW_WORK))
FLOW_RESULTS = $(FLOW_RUN)/results/ihp-sg13g2/adc_logic/base
FLOW_REPORTS = $(FLOW_RUN)/reports/ihp-sg13g2/adc_logic/base
FLOW_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

.PHONY: flow flow-power

# Run synthesis to the routed and filled layout from clean stage folders
# The flow runs from its work folder, because the extraction step writes a
# scratch file into the current folder.
flow:
	rm -rf $(addprefix $(FLOW_RUN)/,logs objects reports results power_tb.vvp power_tb.vcd)
	@mkdir -p $(FLOW_RUN)
	cd $(FLOW_RUN) && $(MAKE) --file=$(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_RUN) NUM_CORES=$(FLOW_CORES) finish
	$(MAKE) --no-print-directory flow-power

# Simulate the routed netlist and report its power at the typical corner
# The cell models' timing checks are not supported by Icarus and are dropped
# with a warning each, so only the compiler's exit code is kept.
flow-power:
	iverilog -g2012 -o $(FLOW_RUN)/power_tb.vvp flow/power_tb.sv $(FLOW_RESULTS)/6_final.v \
	  $(FLOW_PLATFORM)/verilog/sg13g2_stdcell.v 2>$(FLOW_RUN)/power_tb_compile.log
	cd $(FLOW_RUN) && vvp -n power_tb.vvp
	RESULTS_DIR=$(FLOW_RESULTS) REPORTS_DIR=$(FLOW_REPORTS) POWER_VCD=$(FLOW_RUN)/power_tb.vcd \
	  TYP_LIB_FILES=$(FLOW_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  openroad -no_init -threads 1 -exit flow/power.tcl
