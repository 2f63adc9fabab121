# ------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of the wake-up sequencer
# ------------------------------------------------------------------------------

# make runs in FLOW_HOME, so DESIGN_CONFIG must be given as an absolute path
POCNA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = pocna_wake
export DESIGN_NICKNAME = pocna_wake
export PLATFORM        = sky130hd

# ---- Sources -----------------------------------------------------------------
export VERILOG_FILES      = $(POCNA_ROOT)/rtl/pocna_wake.sv
export SDC_FILE           = $(POCNA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -----------------------------------------------------------------
# The kit has no Liberty at 1.62 V or 1.98 V, so the slow corner is ss at
# 100 C and 1.60 V and the fast corner is ff at -40 C and 1.95 V.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan ---------------------------------------------------------------
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.6

# ---- Timing repair -----------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.05
