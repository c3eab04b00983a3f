# timing-driven placement, tie fan-out repair and the repairs after clock-tree synthesis and global routing off
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
