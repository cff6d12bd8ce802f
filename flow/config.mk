# =====================================================================================================================
# config.mk: stock OpenROAD flow settings for elmva_trim
# =====================================================================================================================
# ELMVA_ROOT is set by flow/run_flow.sh (the repository's root); WORK_HOME points under build/flow.

export DESIGN_NAME        = elmva_trim
export DESIGN_NICKNAME    = elmva_trim
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ELMVA_ROOT)/rtl/elmva_trim.sv
export SDC_FILE           = $(ELMVA_ROOT)/flow/elmva_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan ------------------------------------------------------------------------------------------------------
# 65 um square core inside the platform's 17.5 um ring margin: one TopMetal stripe pair at 13.6 um fits
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.50
export MAKE_TRACKS        = $(ELMVA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(ELMVA_ROOT)/flow/fastroute.tcl

# ---- corners: repair at slow and fast, not at typical alone ---------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# ---- clock tree: Liberty fanout limit of 8 binds the tree too -------------------------------------------------------
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(ELMVA_ROOT)/flow/post_cts.tcl
export ELMVA_SDC          = $(ELMVA_ROOT)/flow/elmva_trim.sdc

# ---- fill: no decap cells ------------------------------------------------------------------------------------------
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
