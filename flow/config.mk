export DESIGN_NAME = laucap_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../logic/laucap_seq.sv)
export SDC_FILE           = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of VDDL, with the platform's slow and fast Liberty
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6
export MAKE_TRACKS       = $(abspath $(DESIGN_DIR)/tracks.tcl)

# clock tree
# Liberty limits every cell to a fanout of 8, the clock buffers too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL        = $(abspath $(DESIGN_DIR)/fastroute.tcl)

# fill without the platform's decap cells, placed ahead of detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(abspath $(DESIGN_DIR)/fill.tcl)

# reports, without IR drop analysis
export POST_FINAL_REPORT_TCL = $(abspath $(DESIGN_DIR)/corners.tcl)
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
