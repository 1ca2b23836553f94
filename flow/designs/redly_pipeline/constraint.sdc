# redly_pipeline constraints.
# The pulse generators turn each rising clk edge into a pulse on P (and PN):
# their Liberty makes P and PN pulse clocks (pulse_clock) with the opening and
# closing arcs of the code in force, so the clock on clk alone times every
# latch against its characterised pulse once the clock is propagated.
current_design redly_pipeline

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# the width code of pg1 and the delay codes are static trim settings
set_case_analysis 0 [get_ports {pcode[0]}]
set_case_analysis 0 [get_ports {pcode[1]}]
foreach b {0 1 2 3 4 5} { set_case_analysis 0 [get_ports "dcode\[$b\]"] }

set_input_delay 0.8 -clock clk [get_ports {din[*]}]
set_output_delay 0.8 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
