# redly_pipeline: a trimmed pulsed-latch pipeline that uses every row cell of redly_sc7.
# The netlist is written by hand (tests/cases/block), so the flow takes it as
# the synthesised netlist; placement, CTS, timing repair and routing are OpenROAD's.
export DESIGN_NAME = redly_pipeline
export DESIGN_NICKNAME = redly_pipeline
export PLATFORM = redly_sc7
export PLATFORM_DIR = $(REDLY_ROOT)/flow/platform/redly_sc7

export SYNTH_NETLIST_FILES = $(REDLY_ROOT)/tests/cases/block/redly_pipeline.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(REDLY_ROOT)/flow/designs/redly_pipeline/constraint.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

export PRE_FLOORPLAN_TCL = $(REDLY_ROOT)/flow/designs/redly_pipeline/preserve.tcl
# only clk gets a tree; the pulse nets are the generators' own (see preserve.tcl)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
