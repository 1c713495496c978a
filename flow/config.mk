export DESIGN_NAME = adsm_digital
export DESIGN_NICKNAME = adsm_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sampler.sv $(PROJECT_ROOT)/rtl/dwell.sv $(PROJECT_ROOT)/rtl/decimator.sv $(PROJECT_ROOT)/rtl/adsm_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys's own abc pass turned the Kogge-Stone adders back into ripple chains of full adders
export SYNTH_ARGS = -noabc

# The die is fixed, at about 35 % utilisation, so that the power grid's last met4 strap stays 6 um
# inside the east edge. A strap within a micron of that edge puts its met3 via stack against the
# met3 pins there, and the detailed router then spends most of the flow on spacing faults that it
# never clears. Straps lie 13.57 um apart, so check the edge again whenever the die changes.
export DIE_AREA = 0 0 280 280
export CORE_AREA = 1.38 2.72 278.76 277.44
export PLACE_DENSITY = 0.60

# repair and time both corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 1
