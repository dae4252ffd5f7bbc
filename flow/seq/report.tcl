# Worst setup and hold slack of seq at each corner, after routing
source $::env(SCRIPTS_DIR)/load.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SEQ_SDC)

check_setup -verbose

# worst paths, for the log
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        -fields {capacitance slew} -digits 3
}

set lines {}
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $side]
        if {abs($slack) > 1e6} {
            error "no constrained $check path at $corner"
        }
        lappend lines [format "slack %s %s %.4f" $check $corner $slack]
    }
}
puts [join $lines \n]
