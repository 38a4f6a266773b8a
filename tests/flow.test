package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    flow::read_text [file join $::cases $name]
}

# Case text with the line that matches pattern replaced.
proc edited {name pattern replacement} {
    set text [case $name]
    if {![regsub -line $pattern $text $replacement text]} {
        error "$pattern is not in $name"
    }
    return $text
}

# ROUTING
test route-known {three markers over nine lines give three} -body {
    flow::route_errors [case route.json] [case drc.rpt]
} -result 3

test route-clean {an empty report agrees with a zero count} -body {
    flow::route_errors [string map {"drc_errors\": 3" "drc_errors\": 0"} [case route.json]] ""
} -result 0

test route-disagree {a report with fewer markers than the metrics fails} -body {
    flow::route_errors [case route.json] [edited drc.rpt {^violation type: Metal Spacing$} "\tnote"]
} -returnCodes error -match glob -result {*2 violations against 3*}

test route-no-metric {metrics without the final count fail} -body {
    flow::route_errors [edited route.json {^.*"detailedroute__route__drc_errors": 3,$} ""] [case drc.rpt]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test route-garbled {metrics that are not JSON fail} -body {
    flow::route_errors "detailedroute__route__drc_errors = 3" [case drc.rpt]
} -returnCodes error -match glob -result {*cannot read the route metrics*}

# SESSIONS
test session-known {a session gives its slacks and counts with their signs} -body {
    set figures [flow::session_figures [case slow.txt]]
    dict with figures {list $setup $hold $slew $capacitance $fanout $antenna}
} -result {-0.5000 0.4000 1 0 0 2}

test session-unfinished {a session cut short fails} -body {
    flow::session_figures [edited fast.txt {^session complete$} ""]
} -returnCodes error -match glob -result {*did not finish*}

test session-no-hold {a session without a hold slack fails} -body {
    flow::session_figures [edited fast.txt {^worst slack min .*$} ""]
} -returnCodes error -match glob -result {*0 lines for hold*}

test session-unconstrained {an infinite slack fails} -body {
    flow::session_figures [edited fast.txt {^worst slack max .*$} "worst slack max INF"]
} -returnCodes error -match glob -result {*no constrained path gives a setup slack*}

test session-twice {two slacks of one kind fail} -body {
    flow::session_figures [edited fast.txt {^worst slack min .*$} "worst slack min 0.1200\nworst slack min 0.3000"]
} -returnCodes error -match glob -result {*2 lines for hold*}

test session-count-garbled {a count that is not a whole number fails} -body {
    flow::session_figures [edited slow.txt {^max slew violations 1$} "max slew violations one"]
} -returnCodes error -match glob -result {*cannot read the slew count*}

test session-unannotated {loaded nets without parasitics fail} -body {
    flow::session_figures [edited slow.txt {^unannotated loaded drivers 0$} "unannotated loaded drivers 3"]
} -returnCodes error -match glob -result {*3 loaded nets have no parasitics*}

# FIGURES
test figures-slow-fast {slow worse in setup and fast worse in hold, slow first} -body {
    flow::figures 3 [list [case slow.txt] [case fast.txt]]
} -result {violations 7 setup_slack_ns -0.5000 hold_slack_ns 0.1200}

test figures-fast-slow {the same sessions in the other order} -body {
    flow::figures 3 [list [case fast.txt] [case slow.txt]]
} -result {violations 7 setup_slack_ns -0.5000 hold_slack_ns 0.1200}

test figures-antenna-once {antennas found at both corners count once} -body {
    set clean [lmap name {slow.txt fast.txt} {
        string map {"violations 1" "violations 0"} [case $name]
    }]
    dict get [flow::figures 0 $clean] violations
} -result 2

test figures-none {no session fails} -body {
    flow::figures 0 {}
} -returnCodes error -match glob -result {*no timing session*}

# FILES AND VARIABLES
test variables-known {the printed paths are read by name} -body {
    dict get [flow::make_variables [case variables.txt] {SLOW_LIB_FILES FAST_LIB_FILES}] FAST_LIB_FILES
} -result /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib

test variables-missing {a variable that ORFS did not print fails} -body {
    flow::make_variables [case variables.txt] {LOG_DIR}
} -returnCodes error -match glob -result {*no value for LOG_DIR*}

test file-missing {a missing report fails} -body {
    case 5_route_drc.rpt
} -returnCodes error -match glob -result {*5_route_drc.rpt is missing}

cleanupTests
