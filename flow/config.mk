export FRACN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM = asap7
export DESIGN_NAME = fracn_logic
export DESIGN_NICKNAME = fracn_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FRACN_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(FRACN_ROOT)/rtl
export SDC_FILE = $(FRACN_ROOT)/flow/constraint.sdc

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# The 5 % derate is applied by the timing script on the final layout alone, so repair
# keeps room for it: 5 % of the period for setup, and for hold about a tenth of the
# clock tree's latency, which the derate takes between launch and capture.
export SETUP_SLACK_MARGIN = 200
export HOLD_SLACK_MARGIN = 50

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export SKIP_LAST_GASP = 1

# Timing is far from the 4 ns clock, so the short area script maps. Yosys's own generic
# ABC pass ahead of it ran for over 10 minutes on this logic, and is left out.
export ABC_AREA = 1
export SYNTH_ARGS = -noabc
