# ----------------------------------------------------------------------
# config.mk    Stock flow settings for the controller, sky130hd
# ----------------------------------------------------------------------

# SELRA_ROOT and SELRA_SDC come from benches/ctrl_flow.tcl
export DESIGN_NAME            = selra_ctrl
export DESIGN_NICKNAME        = selra_ctrl
export PLATFORM               = sky130hd

export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(SELRA_ROOT)/rtl/selra_est.sv \
                                $(SELRA_ROOT)/rtl/selra_dec.sv \
                                $(SELRA_ROOT)/rtl/selra_ctrl.sv
export SDC_FILE               = $(SELRA_SDC)

# the kit's views that bound 1.71 to 1.89 V and -20 to 85 C
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1

# the flow's own repair after the tree skipped: post_cts.tcl reads the constraints again and repairs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SELRA_ROOT)/flow/post_cts.tcl

# routing: global routes kept off 45% of each layer, antennas repaired with a margin before detail
export FASTROUTE_TCL          = $(SELRA_ROOT)/flow/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL  = $(SELRA_ROOT)/flow/post_grt.tcl

export CORE_UTILIZATION       = 45
export PLACE_DENSITY          = 0.60
