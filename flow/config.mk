# ---------------------------------------------------------------------------------------
# config.mk  the stock flow's settings for the SAR FSM
# ---------------------------------------------------------------------------------------
# LOGIC_ROOT (the project) and LOGIC_WORK (the run's folder) come from run_flow.sh.
# NUM_CORES too (2 unless set).

export DESIGN_NAME        = sar_fsm
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/sar_fsm.sv
export SDC_FILE           = $(LOGIC_WORK)/sar_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan and placement
# A fixed floorplan: sized by utilisation, the core of these few dozen cells came out
# narrower than the platform's TopMetal1 straps after a small change of the RTL (PDN-0185).
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 17.5 17.5 92.5 92.5
export PLACE_DENSITY      = 0.60

# ---- both corners repaired, with margin for hold
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.2

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill without the platform's decap cells, as signoff's closing notes for ihp-sg13g2 advise.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
