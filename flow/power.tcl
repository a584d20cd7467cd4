# adc_logic power at the typical corner

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

read_liberty $::env(TYP_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Check the constraints as read
puts "check_setup of the routed netlist"
check_setup -verbose

# Time the taps at the rings' typical rest frequency of the power run
create_clock -name tap_p -period 233.1 [get_ports tap_p]
create_clock -name tap_n -period 233.1 [get_ports tap_n]
set_propagated_clock [all_clocks]

# Take the activity of the gate-level run at 2 MS/s
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_power > $reports/6_power_typical.rpt
report_power
