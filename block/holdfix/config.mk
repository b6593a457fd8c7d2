# ------------------------------------------------------------------------------
# config.mk   ORFS configuration of the holdfix block
# ------------------------------------------------------------------------------

HOLDFIX_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DEHYST_ROOT := $(abspath $(HOLDFIX_DIR)/../..)
DEHYST_CELLS := dh_stbuf_1 dh_stdly2_1 dh_pdly2_1 dh_stnand2_1

# design
export DESIGN_NAME = holdfix
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(HOLDFIX_DIR)/holdfix.v
export SDC_FILE      = $(HOLDFIX_DIR)/holdfix.sdc

# dehyst views
# The platform reads the corner variables only, never ADDITIONAL_LIBS.
export ADDITIONAL_LEFS      = $(DEHYST_CELLS:%=$(DEHYST_ROOT)/lef/%.lef)
export ADDITIONAL_GDS       = $(DEHYST_CELLS:%=$(DEHYST_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(DEHYST_ROOT)/lib/dehyst_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(DEHYST_ROOT)/lib/dehyst_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(DEHYST_ROOT)/lib/dehyst_fast_1p32V_m40C.lib

# Keep the resizer from taking a dehyst cell as a port or repair buffer.
export DONT_USE_CELLS += $(DEHYST_CELLS)

# floorplan
# A core under 100 um, or closer than 20 um to the die edge, stops the
# platform's power grid (PDN-0185).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# kept cells
export PRE_FLOORPLAN_TCL = $(HOLDFIX_DIR)/keep_cells.tcl
export POST_PDN_TCL      = $(HOLDFIX_DIR)/connect_kept.tcl

# no hold repair by the flow
# The block exists to show the input paths' hold slack with the dehyst cells
# alone. CTS repair would also stop with RSZ-3009 on a port that drives a
# kept cell, and the repair after global route would add kit hold buffers.
# Port buffers would add their own delay to every path.
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export DONT_BUFFER_PORTS       = 1
