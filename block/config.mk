# ------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts setup of the frame block
# ------------------------------------------------------------------
BLOCK_HOME   := $(abspath $(dir $(DESIGN_CONFIG)))
MAVOTE_HOME  := $(abspath $(BLOCK_HOME)/..)
MAVOTE_CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(MAVOTE_HOME)/signoff/mavote.toml | tr -d '",')

export DESIGN_NAME     = frame
export DESIGN_NICKNAME = frame
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------- sources
# FLOW_VARIANT baseline takes the kit's sg13g2_dfrbp_1 for every
# register, any other takes the library's cells.
ifeq ($(FLOW_VARIANT),baseline)
export VERILOG_FILES = $(BLOCK_HOME)/frame.v $(BLOCK_HOME)/regs_baseline.v
else
export VERILOG_FILES = $(BLOCK_HOME)/frame.v $(BLOCK_HOME)/regs_mavote.v

# The platform builds its per-corner lists from these and ignores
# ADDITIONAL_LIBS.
export ADDITIONAL_LEFS      = $(foreach cell,$(MAVOTE_CELLS),$(MAVOTE_HOME)/build/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(MAVOTE_CELLS),$(MAVOTE_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS  = $(foreach cell,$(MAVOTE_CELLS),$(MAVOTE_HOME)/build/lib/typ_1p20V_25C/$(cell).lib)
export ADDITIONAL_SLOW_LIBS = $(foreach cell,$(MAVOTE_CELLS),$(MAVOTE_HOME)/build/lib/slow_1p08V_125C/$(cell).lib)
endif

export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# Synthesis and repair must not use a library cell where the RTL names
# none, so that the final cell count equals the RTL's. No mav_ cell is
# set dont_touch, because a dont_touch flip-flop is left off the power
# nets and stops CTS.
export DONT_USE_CELLS += mav_*

# ---------------------------------------------------------------- timing
# The fast Liberty is written only by make corners, and OpenSTA stops
# on a cell that a corner lacks, so the block is timed at slow and typ.
export CORNERS = slow typ

# ---------------------------------------------------------------- floorplan
# The core is sized from the cell area, so that the core areas of the
# two variants compare. The platform's CORE_MARGIN leaves room for the
# power ring.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- run
export OR_SEED = 1
