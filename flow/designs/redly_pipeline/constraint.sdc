# redly_pipeline constraints.
# The pulse generators turn each rising clk edge into a pulse on P.  P is a
# generated clock whose both edges follow the master's rising edge ({1 1 3}):
# with propagated clocks OpenSTA takes the opening and closing times from the
# Liberty's CLK->P cell_rise and cell_fall for the code in force, so the pulse
# width the latches see is the characterised one at every corner.
current_design redly_pipeline

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
create_generated_clock -name p0 -source [get_ports clk] -edges {1 1 3} [get_pins pg0/P]
create_generated_clock -name p1 -source [get_ports clk] -edges {1 1 3} [get_pins pg1/P]

# the width code of pg1 and the delay codes are static trim settings
set_case_analysis 0 [get_ports {pcode[0]}]
set_case_analysis 0 [get_ports {pcode[1]}]
foreach b {0 1 2 3 4 5} { set_case_analysis 0 [get_ports "dcode\[$b\]"] }

set_input_delay 0.8 -clock clk [get_ports {din[*]}]
set_output_delay 0.8 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
