# mpclk logic through the stock OpenROAD flow (ASAP7)

export PLATFORM         = asap7
export DESIGN_NAME      = mpclk_logic
export DESIGN_NICKNAME  = mpclk_logic

export MPCLK_ROOT      ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES    = $(addprefix $(MPCLK_ROOT)/,$(shell cat $(MPCLK_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(MPCLK_ROOT)/flow/constraint.sdc

# Synthesis at the slow corner; repair at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# Hold margin above the clock uncertainty (ps)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 50

# About 1500 cells: a small core, loosely placed
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60
