export DESIGN_NAME = adsm_digital
export DESIGN_NICKNAME = adsm_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sampler.sv $(PROJECT_ROOT)/rtl/decimator.sv $(PROJECT_ROOT)/rtl/adsm_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys's own abc pass turned the Kogge-Stone adders back into ripple chains of full adders
export SYNTH_ARGS = -noabc

# at 40 % the detailed router spent 11 of its 18 passes on the last three spacing faults at the die
# edge, about 25 of the flow's 43 processor minutes; at 35 % it closes in four passes
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair and time both corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 1
