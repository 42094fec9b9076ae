# Test-mode decode through the kit's stock flow
TESTMODE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TESTMODE_ROOT := $(abspath $(TESTMODE_FLOW)/..)

export DESIGN_NAME = testmode
export DESIGN_NICKNAME = testmode
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TESTMODE_ROOT)/rtl/testmode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TESTMODE_FLOW)/testmode.sdc

# slow and fast Liberty from the platform, repaired and timed together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# tiny die: the platform grid needs its 17.5 um ring margin and 60 um of core for the TopMetal1 stripes
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.3

# the platform's decap cells break M1.b, so plain fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slacks after extraction
export POST_FINAL_REPORT_TCL = $(TESTMODE_FLOW)/corner_slack.tcl
