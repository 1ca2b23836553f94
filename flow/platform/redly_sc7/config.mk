# OpenROAD-flow-scripts platform for redly_sc7 on sky130A.
# Technology data are the kit's, read where they lie under $(PDK_ROOT);
# cell views are redly's own, from the repository (lib/) and the build (build/lib/).
export PROCESS = 130
REDLY_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
REDLY_BUILD ?= $(REDLY_ROOT)/build
export PDK_ROOT ?= /opt/pdk

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(REDLY_BUILD)/lib/redly_sc7.lef
export LIB_FILES = $(REDLY_ROOT)/lib/redly_sc7__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
# the signoff corners: OpenROAD times and repairs at each (read_liberty.tcl defines them)
export CORNERS ?= tt ss ff
export TT_LIB_FILES = $(REDLY_ROOT)/lib/redly_sc7__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export SS_LIB_FILES = $(REDLY_ROOT)/lib/redly_sc7__ss_100C_1v60.lib $(ADDITIONAL_LIBS)
export FF_LIB_FILES = $(REDLY_ROOT)/lib/redly_sc7__ff_n40C_1v95.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(REDLY_BUILD)/lib/redly_sc7.gds $(ADDITIONAL_GDS)
export CDL_FILE = $(REDLY_BUILD)/lib/redly_sc7.cdl

# the logic family, inverters and buffers for synthesis (and dly for hold repair);
# the special cells are instantiated by hand
export DONT_USE_CELLS += redly_sc7__tiehi_1 redly_sc7__tielo_1 redly_sc7__tap_2 \
    redly_sc7__fill_1 redly_sc7__fill_2 redly_sc7__fill_4 redly_sc7__decap_4 redly_sc7__decap_8 \
    redly_sc7__dlytrim* redly_sc7__pulsegen* redly_sc7__plat* redly_sc7__diode_2
export FILL_CELLS ?= redly_sc7__fill_1 redly_sc7__fill_2 redly_sc7__fill_4
# RTL latches become pulsed latches with an inverter on PN (dfflibmap cannot use them)
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = redly_sc7__tiehi_1 HI
export TIELO_CELL_AND_PORT = redly_sc7__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = redly_sc7__buf_2 A X
export ABC_DRIVER_CELL = redly_sc7__buf_2
export ABC_LOAD_IN_FF = 5

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = redly_sc7_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME = redly_sc7__tap_2
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

#-----------------------------------------------------
# Place and route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# the kit's metal stack and parasitics, as the flow's sky130hd platform reads them
SKY130HD = $(FLOW_HOME)/platforms/sky130hd
export KLAYOUT_TECH_FILE = $(SKY130HD)/sky130hd.lyt
export SET_RC_TCL = $(SKY130HD)/setRC.tcl
export RCX_RULES = $(SKY130HD)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
