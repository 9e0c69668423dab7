# ---------------------------------------------------------------------------
# config.mk  Flow settings of the trim state machine
# ---------------------------------------------------------------------------

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FUMTRIM_ROOT)/rtl/trim_sar.sv
# SDC_FILE is unset after synthesis, so the figures step reads TRIM_SDC
export TRIM_SDC      = $(FUMTRIM_ROOT)/flow/constraint.sdc
export SDC_FILE      = $(TRIM_SDC)

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------
# The kit has no Liberty at 1.62 V or 1.98 V. The slow file is the ss file at
# 1.60 V and -40 C, because at 1.60 V the cells are slower cold than hot
# (dfrtp_1 clock to Q 0.594 ns against 0.572 ns at 100 C). The fast file is
# the ff file at 1.95 V and -40 C, the highest supply the kit has, whose flops
# are faster than at 100 C and so set the shortest hold paths. At 1.98 V the
# flops are about 3 % faster again (trend from the 1.76 V file), a few
# picoseconds, so hold is repaired to a 0.1 ns margin at 1.95 V.

KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and run
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.35
export NUM_CORES        = 2
