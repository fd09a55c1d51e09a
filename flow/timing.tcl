# Final design timed with one corner's Liberty loaded
read_liberty $::env(KITAD_LIBERTY)
read_db $::env(KITAD_RESULTS)/6_final.odb
read_spef $::env(KITAD_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(KITAD_SDC)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An unclocked design reports a slack of 1e30, which must not pass as a figure.
foreach {check type} {setup max hold min} {
    set slack [sta::worst_slack -$type]
    if {![string is double -strict $slack] || abs($slack) > 976.5625} {
        puts stderr "no $check path timed (worst slack $slack)"
        exit 1
    }
    puts "${check}_slack_ns = [format %.3f $slack]"
}
