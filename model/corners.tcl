#!/usr/bin/env tclsh
# Usage: tclsh model/corners.tcl RUN COMMAND
# RUN is the output folder of a signoff run or sim of the model bench, and
# COMMAND the command that made it.

namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

source [file join $corners::root model fit.tcl]
source [file join $corners::root scripts report_table.tcl]

# The include file of each corner, checked and given the run's line.
proc corners::collect {run command} {
    variable corners
    set source [report::source $run]
    set files [dict create]
    set names ""
    foreach corner $corners {
        set path [file join $run spec model $corner tapvane_rnm_$corner.svh]
        if {![file readable $path]} {
            error "the run has no include file for $corner ($path)"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[catch {fit::read_parameter_file $text $corner} parameters]} {
            error "$path: $parameters"
        }
        set these [lsort [dict keys $parameters]]
        if {$names ne "" && $these ne $names} {
            error "$path sets other parameters than the corners before it"
        }
        set names $these
        set lines [split $text \n]
        dict set files $corner [join [linsert $lines 1 \
            "// Collected by model/corners.tcl from $command ($source)."] \n]
    }
    return $files
}

proc corners::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: tclsh model/corners.tcl RUN COMMAND"
    }
    lassign $arguments run command
    dict for {corner text} [collect $run $command] {
        set path [file join $root model tapvane_rnm_$corner.svh]
        set handle [open $path.new w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $path.new $path
        puts "corners: wrote model/tapvane_rnm_$corner.svh"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {corners::main $argv} message]} {
        puts stderr "corners: $message"
        exit 1
    }
}
