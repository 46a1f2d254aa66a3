export PLATFORM    = asap7
export DESIGN_NAME = habqdll_logic
export DESIGN_NICKNAME = habqdll_logic

export VERILOG_FILES = $(addprefix $(HABQDLL_ROOT)/rtl/, dac_decode.sv pi_decode.sv band_decode.sv \
	detect_decode.sv integrator.sv vote.sv search.sv sequencer.sv regs.sv habqdll_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HABQDLL_ROOT)/flow/constraint.sdc

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.40

export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# the tree is built before the port budgets can count from it, so timing is repaired in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HABQDLL_ROOT)/flow/post_cts.tcl
export HABQDLL_SDC = $(SDC_FILE)
