# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the calibration logic
# ----------------------------------------------------------------------------

flow_dir := $(dir $(abspath $(DESIGN_CONFIG)))
rtl_dir  := $(abspath $(flow_dir)../rtl)

# ---------------------------------------------------------------- design
export DESIGN_NAME            = quadra_logic
export DESIGN_NICKNAME        = quadra_logic
export PLATFORM               = ihp-sg13g2

export SYNTH_HDL_FRONTEND     = slang
export VERILOG_INCLUDE_DIRS   = $(rtl_dir)
export VERILOG_FILES          = $(sort $(wildcard $(rtl_dir)/*.sv))
export SDC_FILE               = $(flow_dir)constraint.sdc
export SYNTH_ARGS             = -noabc

# The flow reads abc's delay target from the SDC's first -period, which here
# is a Tcl variable, so the fastest clock (div_clk) is given directly.
export ABC_CLOCK_PERIOD_IN_PS = 3050

# ---------------------------------------------------------------- corners
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION       = 45
export PLACE_DENSITY          = 0.6
export MAKE_TRACKS            = $(flow_dir)tracks.tcl

# logic_clk leaves as an output from its own divider flop, and a buffer on
# that port would make the tree builder skip the whole logic clock domain.
export BUFFER_PORTS_ARGS      = -inputs

# ---------------------------------------------------------------- clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL          = $(flow_dir)fastroute.tcl

# ---------------------------------------------------------------- finish
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(flow_dir)corners.tcl
