# ==================================================================================================
# config.mk -- test register through the stock OpenROAD flow, sky130hd
# ==================================================================================================
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>`; flow/run.py sets WORK_HOME to its
# run folder, so nothing is written beside this file nor into the flow.
FLOW_SRC                   := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_HD_LIB_DIR             := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design --------------------------------------------------------------------------------------
export DESIGN_NAME          = testreg
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(abspath $(FLOW_SRC)/../rtl/testreg.sv)
export SDC_FILE             = $(FLOW_SRC)/constraint.sdc
# The RTL is SystemVerilog (logic, always_ff, '0): yosys's built-in slang front end reads it.
export SYNTH_HDL_FRONTEND   = slang

# ---- Corners -------------------------------------------------------------------------------------
# The flow times and repairs both corners in each session; synthesis maps on the platform's typical
# Liberty. Tester supply 1.8 V, less 11% and more 8%: ss 1.60 V, ff 1.95 V (the devices' limit).
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(KIT_HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES       = $(KIT_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims 100 ps (hold) and 200 ps (setup) beyond zero, so that the routed parasitics, not known
# at repair, keep both met.
export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.2

# ---- Floorplan -----------------------------------------------------------------------------------
# About 30 cells with the flow's buffers, and 16 taps: a 40 x 40 um core (a quarter filled) inside
# a 60 x 60 um die. The platform's grid puts a met4 strap 13.57 um and a met5 strap 13.6 um into the
# core; 40 um holds one of each, and the 10 um ring leaves room for the ten pins.
export DIE_AREA             = 0 0 60 60
export CORE_AREA            = 10 10 50 50
export PLACE_DENSITY        = 0.5
