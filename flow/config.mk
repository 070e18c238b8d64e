# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of the fault timer
# ---------------------------------------------------------------------------

CINDR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CINDR_ROOT := $(patsubst %/,%,$(dir $(CINDR_FLOW)))
CINDR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = cindr_timer
export DESIGN_NICKNAME = cindr_timer
export PLATFORM        = sky130hd

# The default front end reads each file with read_verilog -sv, which accepts
# the timer's SystemVerilog, so slang is not needed.
export VERILOG_FILES = $(CINDR_ROOT)/rtl/cindr_timer.sv
export SDC_FILE      = $(CINDR_FLOW)/cindr_timer.sdc

# Both extremes are given to the flow, because it otherwise repairs the
# typical corner alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CINDR_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CINDR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The die is fixed rather than derived from utilisation, so that the met4
# and met5 straps (27 um pitch) cross the core twice each.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.50

# A conb_1 tie cell against some cells breaks npc.2. Padding is not kept in
# the database, so every stage that legalises sets it again.
export PRE_DETAIL_PLACE_TCL             = $(CINDR_FLOW)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CINDR_FLOW)/pad_tie.tcl
export PRE_CTS_TCL                      = $(CINDR_FLOW)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(CINDR_FLOW)/pad_tie.tcl
