# ============================================================================
# final_timing.tcl    Routed sequencer timed at slow and fast
# ============================================================================
# Run by run.sh in openroad, with GW_RESULTS, GW_WORK, GW_SDC_FILE,
# GW_SLOW_LIBS and GW_FAST_LIBS in the environment. Every figure goes to
# stdout as "name = value", and any failure ends the session with an error.

# ----------------------------------------------------------------------------
# Design and libraries
# ----------------------------------------------------------------------------
set results $::env(GW_RESULTS)
set corners {slow fast}

read_db $results/6_final.odb

define_corners {*}$corners
foreach lib $::env(GW_SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(GW_FAST_LIBS) { read_liberty -corner fast $lib }

# ----------------------------------------------------------------------------
# Parasitics and constraints
# ----------------------------------------------------------------------------
# The flow extracts one SPEF from the platform's rules, so both corners share
# it. The SDC measures the tree's mean arrival for its port budgets, so it is
# read after the SPEF, and the SPEF once more because set_load came later.
proc read_parasitics {results corners} {
    foreach corner $corners {
        read_spef -corner $corner $results/6_final.spef
    }
}

read_parasitics $results $corners
set ::clock_tree_built 1
read_sdc $::env(GW_SDC_FILE)
read_parasitics $results $corners

# The 5% derate comes from the SDC. Its absence would flatter every slack,
# so the constraints as read are written out and searched for it.
set written $::env(GW_WORK)/final_timing.sdc
write_sdc -no_timestamp $written
set stream [open $written]
set text [read $stream]
close $stream
foreach {side value} {early 0.95 late 1.05} {
    set pattern "^set_timing_derate\\s+-$side\\s+[string map {. \\.} $value]0*\\s*\$"
    if {![regexp -line -- $pattern $text]} {
        error "the constraints as read carry no -$side $value derate"
    }
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
foreach corner $corners {
    foreach {figure side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no constrained $figure path at the $corner corner"
        }
        puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
            -fields {slew capacitance fanout} -digits 4 \
            > $::env(GW_WORK)/final_${figure}_${corner}.rpt
    }
}

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.1f" [expr {$area / double($dbu * $dbu)}]]
