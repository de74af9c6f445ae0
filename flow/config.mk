# rx_digital through the kit's stock OpenROAD flow (ORFS) on sky130hd:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<project>/flow/config.mk
# in a run folder outside the sources (flow/run_flow.py sets WORK_HOME and runs it).
# RX_RTL_DIR and RX_SDC may point the flow at another copy of the RTL or of the SDC (a trial);
# by default it takes the project's rtl/ and flow/rx_digital.sdc.

RX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
RX_RTL_DIR ?= $(RX_ROOT)/rtl
export RX_SDC ?= $(RX_ROOT)/flow/rx_digital.sdc

export PLATFORM = sky130hd
export DESIGN_NAME = rx_digital
export DESIGN_NICKNAME = rx_digital

# Every .sv file of the RTL folder: rtl/ holds the logic alone (flow/run_flow.py checks that
# tb/sim.py's files are among them); slang reads them all at once.
export VERILOG_FILES = $(sort $(wildcard $(RX_RTL_DIR)/*.sv))
export SDC_FILE = $(RX_SDC)
export SYNTH_HDL_FRONTEND = slang

# ABC maps against the typical Liberty (the platform's LIB_FILES). The flow would otherwise take
# the SDC's first -period (CK250's 4 ns) as picoseconds. Nearly every register is on clk125
# (8 ns), judged at ss_100C_1v60, where the kit's cells take about twice their typical delay, so
# ABC aims at half of clk125's period.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Yosys's own synth script runs `abc -fast` on the generic gates before the flow's adder
# extraction and Liberty mapping; -noabc leaves that pass out. On the RTL of 0d661c3 with the
# trial SDC (1_synth.odb timed at both corners, ideal clocks, no wires): with -noabc 3,889 cells,
# 37,519 um2, clk125's worst setup -22.1 ns; without it 3,464 cells, 35,059 um2 and -25.6 ns, the
# worst paths (the CDR's loop into the code registers) longer by 3.5 ns. Kept: -noabc.
export SYNTH_ARGS = -noabc

# Two corners, both timed and repaired by the flow: the kit's hd Liberty at ss 100 C 1.60 V and
# ff -40 C 1.95 V. Both lie beyond the specification's corners (slow 1.71 V 100 C, fast 1.89 V
# 0 C): the kit has no hd Liberty at those points, so setup at the slow corner and hold at the
# fast one are judged pessimistically.
RX_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(RX_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(RX_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# After the clock tree: the SDC again with the tree built (propagated clocks, port budgets on
# the built tree), then the flow's timing repair and legalisation (flow/post_cts.tcl; the
# flow's own repair right after CTS is skipped so that it runs on these constraints).
# SDC_FILE is unset by then: RX_SDC carries the SDC's path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_ROOT)/flow/post_cts.tcl

# The final report's worst setup and hold slack at each corner, into its metrics
# (flow/final_corners.tcl): the flow's own metrics give the worst of the two corners only.
export POST_FINAL_REPORT_TCL = $(RX_ROOT)/flow/final_corners.tcl

# Hold is repaired to 50 ps over zero, at both corners.
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: a core at 40 % utilisation, cells spread to 0.55 density, for short routes and a
# clean detailed route.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# The flow's cores from the environment (the machine's by default); a fixed router seed.
export NUM_CORES ?= $(shell nproc)
export OR_SEED = 1
