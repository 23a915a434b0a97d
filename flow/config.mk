# surf_ctrl on ASAP7
export PLATFORM = asap7
export DESIGN_NAME = surf_ctrl
export DESIGN_NICKNAME = surf_ctrl

# Sources, from the project's root that flow/run.sh exports
ifeq ($(CRASURF_ROOT),)
  $(error CRASURF_ROOT is not set, run the flow through flow/run.sh)
endif
export VERILOG_FILES = $(CRASURF_ROOT)/rtl/surf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# Synthesis maps to the slow libraries, and repair sees both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold to 20 ps, a margin for the difference between the flow's two-corner session and the one-corner
# timing after it
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60
