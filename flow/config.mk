# Pilark logic (pilark_logic, rtl/) through the stock ORFS asap7 platform.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh sets PILARK_ROOT, PILARK_RTL (the
# sources in the order of pilark.reset_bench.RTL_SOURCES) and WORK_HOME (the run folder).

export PLATFORM    = asap7
export DESIGN_NAME = pilark_logic

export VERILOG_FILES      = $(PILARK_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PILARK_ROOT)/flow/pilark_logic.sdc

# Synthesis maps onto the slow (WC) Liberty; the flow's default corner is the fast one.
export CORNER = WC

# Placement, repair and timing read both corners, each with its own Liberty: the slow corner
# (SS, 0.63 V, 100 C) and the fast one (FF, 0.77 V, 25 C) of the platform's RVT cells.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair setup to 80 ps and hold to 30 ps above zero at each corner (the SDC's units are ps), so
# that the routed design's extracted parasitics do not take a path that the repair left near zero
# below it: with 20 ps for both, the slow corner's worst setup slack was +23.5 ps after global
# routing (parasitics from the global routes, 40 % utilisation), within what extraction can move.
export HOLD_SLACK_MARGIN  = 30
export SETUP_SLACK_MARGIN = 80

# The flow's own metrics reports (report_metrics at each step) are skipped: each took a minute
# here, and the routed design is timed by flow/sta_corner.tcl, one corner at a time.
export SKIP_REPORT_METRICS = 1

# Floorplan: the core at CORE_UTILIZATION percent of the synthesised cell area, square, with a
# margin for the pins and the power ring. At 40 % and a placement density of 0.60 (30,568 cells
# after synthesis) the detailed router's first pass left 9,880 violations and took 29 minutes on
# two threads; at 25 % and 0.45 it left 8,636 on seven threads in 6.5 minutes, and its first
# optimisation pass 897.
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# One flat netlist, as the timing and the layout plot read it.
export SYNTH_HIERARCHICAL = 0
