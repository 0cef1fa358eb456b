# ecpll logic on asap7 through the stock OpenROAD flow scripts

ECPLL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = ecpll_logic
export DESIGN_NICKNAME  = ecpll_logic

export VERILOG_FILES    = $(sort $(wildcard $(ECPLL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(ECPLL_ROOT)/flow/ecpll_logic.sdc

# synthesis maps at the slow corner, and every repair looks at both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# margins in ps, kept so that a later change of the logic still closes
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

export SKIP_LAST_GASP   = 1
