export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/flow/sequencer_tied.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# both corners repaired, as sign-off times them
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the clock gate is the design's own, so the resizer gets no other to swap in
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_*
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.4

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/slack.tcl
