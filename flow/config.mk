# ----------------------------------------------------------------------------------------------
# config.mk  sinc3 decimator through the stock flow, sky130hd
# ----------------------------------------------------------------------------------------------
export DESIGN_NAME         = decim_sinc3
export DESIGN_NICKNAME     = decim_sinc3
export PLATFORM            = sky130hd

export VERILOG_FILES       = $(DESIGN_DIR)/../rtl/decim_sinc3.sv
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang
# adders stay fast on sky130hd
export SYNTH_ARGS          = -noabc

# slow and fast Liberty, both repaired
LIBDIR                     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES      = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1

export CORE_UTILIZATION    = 40
export PLACE_DENSITY       = 0.60
export TNS_END_PERCENT     = 100
