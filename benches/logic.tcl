#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}

# Builds and runs one testbench, and returns the value printed under name.
proc run {bench name sources} {
    global root env
    set image [file join $env(SIGNOFF_DIR) $bench.vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} log]} {
        puts stderr $log
        exit 1
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    puts $output
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        puts stderr "logic: $bench printed no $name"
        exit 1
    }
    if {$status} {
        exit 1
    }
    return $value
}

run trim_sar_reset_tb reset_unknowns {tests/logic/trim_sar_reset_tb.sv design/trim_search.sv design/trim_gain.sv design/trim_sar.sv}
run logic_tb failures {benches/logic_tb.sv design/trim_search.sv design/trim_gain.sv design/trim_sar.sv design/tapvane_rnm.sv}
