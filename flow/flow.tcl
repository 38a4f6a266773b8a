#!/usr/bin/env tclsh

package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build flow]
    variable config [file join $root flow config.mk]

    # One session a corner on the final layout, with the flow's own SDC.
    # report_check_types must run first, because the violation counts read
    # checks that it builds and crash when they are missing.
    variable session {
        read_liberty $::env(FLOW_LIBERTY)
        read_db $::env(FLOW_RESULTS)/6_final.odb
        read_sdc $::env(FLOW_SDC)
        set_propagated_clock [all_clocks]
        read_spef $::env(FLOW_RESULTS)/6_final.spef
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05

        # Unconnected outputs (tie cells, clock load cells) have no
        # parasitics, so only drivers with a load are counted.
        sta::redirect_string_begin
        report_parasitic_annotation -report_unannotated
        set unannotated 0
        foreach line [lrange [split [sta::redirect_string_end] \n] 1 end] {
            set name [string trim $line]
            if {$name eq "" || [string match Found* $name]} continue
            set pin [get_pins -quiet $name]
            if {$pin ne ""} {
                set net [$pin net]
                if {$net eq "NULL" || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] == 1} continue
            }
            incr unannotated
        }
        puts "unannotated loaded drivers $unannotated"

        report_worst_slack -max -digits 4
        report_worst_slack -min -digits 4

        report_check_types -max_slew -max_capacitance -max_fanout -violators
        puts "max slew violations [sta::max_slew_violation_count]"
        puts "max capacitance violations [sta::max_capacitance_violation_count]"
        puts "max fanout violations [sta::max_fanout_violation_count]"

        check_antennas
        puts "session complete"
    }
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# VARIABLES FROM ORFS
proc flow::make_variables {text names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (\\S.*)\$" $text -> value]} {
            error "ORFS printed no value for $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

# ROUTING
# The router's last count is read from its metrics, and the markers in its
# DRC report must agree with it.
proc flow::route_errors {metrics report} {
    if {![json::validate $metrics]} {
        error "cannot read the route metrics"
    }
    set values [json::json2dict $metrics]
    set key detailedroute__route__drc_errors
    if {![dict exists $values $key] || ![string is entier -strict [dict get $values $key]]} {
        error "the route metrics have no $key"
    }
    set count [dict get $values $key]
    set markers [regexp -all -line {^\s*violation type:} $report]
    if {$markers != $count} {
        error "the DRC report holds $markers violations against $count in the metrics"
    }
    return $count
}

# TIMING SESSIONS
proc flow::session_figures {text} {
    if {![regexp -line {^session complete$} $text]} {
        error "the session did not finish"
    }
    set patterns {
        setup       {^worst slack max (\S+)$}
        hold        {^worst slack min (\S+)$}
        unannotated {^unannotated loaded drivers (\S+)$}
        slew        {^max slew violations (\S+)$}
        capacitance {^max capacitance violations (\S+)$}
        fanout      {^max fanout violations (\S+)$}
        antenna     {ANT-0002\] Found (\S+) net violations}
    }
    set figures {}
    foreach {name pattern} $patterns {
        set found [regexp -all -inline -line $pattern $text]
        if {[llength $found] != 2} {
            error "the session has [expr {[llength $found] / 2}] lines for $name, not one"
        }
        set value [lindex $found 1]
        if {$name in {setup hold}} {
            if {![string is double -strict $value] || abs($value) > 1e6} {
                error "no constrained path gives a $name slack ($value)"
            }
        } elseif {![string is entier -strict $value] || $value < 0} {
            error "cannot read the $name count ($value)"
        }
        dict set figures $name $value
    }
    if {[dict get $figures unannotated] > 0} {
        error "[dict get $figures unannotated] loaded nets have no parasitics"
    }
    return $figures
}

# FIGURES
# Routing DRC is the router's own count, while antennas and the slew,
# capacitance and fanout limits are checked again on 6_final.odb in each
# session. Antennas do not depend on the corner, so the larger count is taken.
proc flow::figures {route sessions} {
    if {[llength $sessions] == 0} {
        error "no timing session"
    }
    set violations $route
    set antenna 0
    foreach text $sessions {
        set each [session_figures $text]
        lappend setup [dict get $each setup]
        lappend hold [dict get $each hold]
        incr violations [expr {[dict get $each slew] + [dict get $each capacitance] + [dict get $each fanout]}]
        set antenna [expr {max($antenna, [dict get $each antenna])}]
    }
    incr violations $antenna
    return [list violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]]
}

# RUN
proc flow::orfs {log args} {
    variable work
    variable config
    global env

    # Yosys's abc hangs where TMPDIR is long.
    set env(TMPDIR) /tmp
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 {*}$args >& $log}]} {
        error "the ORFS make of $args failed, see $log"
    }
    return [read_text $log]
}

proc flow::main {mode} {
    variable root
    variable work
    variable config
    variable session
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {$mode eq "measure" && ![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    file mkdir $work
    set folder [expr {$mode eq "measure" ? $env(SIGNOFF_DIR) : $work}]
    set paths [make_variables [orfs [file join $folder variables.log] -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES] \
        {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}]
    set results [dict get $paths RESULTS_DIR]

    # ORFS does not track its design config, so a newer one starts the
    # flow again from synthesis.
    set first [file join $results 1_1_yosys_canonicalize.rtlil]
    if {[file exists $first] && [file mtime $config] > [file mtime $first]} {
        foreach part {results logs reports objects} {
            file delete -force [file join $work $part]
        }
    }

    # The bench stops at the final report, because the GDS merge runs again
    # on every make of the finish target.
    set target [expr {$mode eq "measure" ? [file join [dict get $paths LOG_DIR] 6_report.log] : "finish"}]
    orfs [file join $folder make.log] $target
    if {$mode ne "measure"} {
        return
    }

    set route [route_errors [read_text [file join [dict get $paths LOG_DIR] 5_2_route.json]] \
        [read_text [file join [dict get $paths REPORTS_DIR] 5_route_drc.rpt]]]
    set script [file join $folder session.tcl]
    set handle [open $script w]
    puts $handle $session
    close $handle
    set env(FLOW_RESULTS) $results
    set env(FLOW_SDC) [file join $root flow constraint.sdc]
    set sessions {}
    foreach corner {slow fast} {
        set env(FLOW_LIBERTY) [dict get $paths [string toupper $corner]_LIB_FILES]
        set log [file join $folder sta_$corner.log]
        if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >& $log}]} {
            error "the $corner session failed, see $log"
        }
        lappend sessions [read_text $log]
    }
    dict for {name value} [figures $route $sessions] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set modes {{} measure build build}
    if {[llength $argv] > 1 || ![dict exists $modes [lindex $argv 0]]} {
        puts stderr "usage: tclsh flow/flow.tcl ?build?"
        exit 1
    }
    if {[catch {flow::main [dict get $modes [lindex $argv 0]]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
