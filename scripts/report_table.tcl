#!/usr/bin/env tclsh
# Usage: report_table.tcl corners|samples RUN TITLE COMMAND > FILE.rst
# RUN is the output folder of a signoff sim or run, which holds spec/values.csv
# and spec/table.md.

package require csv

namespace eval report {}

proc report::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        error "$path is empty"
    }
    split $text \n
}

# VALUES
# One list {row where value unit netlist} for each line after the header.
proc report::values {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header [lindex $lines 0]"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields]} {
            error "$path: cannot read line: $line"
        }
        if {[llength $fields] != 5} {
            error "$path: cannot read line: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![string is double -strict $value]} {
            error "$path: cannot read line: $line"
        }
        lappend entries $fields
    }
    if {[llength $entries] == 0} {
        error "$path holds no values"
    }
    return $entries
}

# ROW DESCRIPTIONS
# table.md gives each row's words, limit and status, in the order of the
# configuration. A row is matched to its words by position among the rows
# that values.csv names, so both files must come from the same run. Rows that
# were not measured are left out unless asked for, since values.csv has
# nothing for them.
proc report::descriptions {path {unmeasured 0}} {
    set rows {}
    foreach line [read_lines $path] {
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8} {
            error "$path: cannot read line: $line"
        }
        set cells [lmap cell $cells {string trim $cell}]
        if {[lindex $cells 0] in {Row ---} || [string match -* [lindex $cells 0]]} {
            continue
        }
        # a row that no bench measured has no values to match
        if {!$unmeasured && [lindex $cells 2] eq "" && [lindex $cells 7] eq "not measured"} {
            continue
        }
        lappend rows [list [lindex $cells 0] [lindex $cells 1] [lindex $cells 7] [lindex $cells 2]]
    }
    return $rows
}

# STATISTICS
proc report::statistics {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        error "a spread needs at least two samples, found $count"
    }
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + $number}]
    }
    set mean [expr {$sum/$count}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean)**2}]
    }
    set sigma [expr {sqrt($squares/($count - 1))}]
    list $count $mean $sigma [tcl::mathfunc::min {*}$numbers] [tcl::mathfunc::max {*}$numbers]
}

# A limit as table.md writes it: "at most 15", "at least 3", or both. An end
# that is not given is the empty string.
proc report::bounds {limit} {
    set low ""
    set high ""
    regexp {at least (-?[0-9.eE+-]+)} $limit -> low
    regexp {at most (-?[0-9.eE+-]+)} $limit -> high
    if {$low eq "" && $high eq ""} {
        error "cannot read the limit '$limit'"
    }
    list $low $high
}

proc report::outside {value limit} {
    lassign [bounds $limit] low high
    expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}
}

# table.md prints its worst to five digits
proc report::same {value worst} {
    expr {[string is double -strict $worst] && abs($value - $worst) <= 1e-3*max(abs($worst), 1e-9)}
}

# Corners in the order that values.csv first names them, samples left out
proc report::corners {entries} {
    set corners {}
    foreach entry $entries {
        set where [lindex $entry 1]
        if {![sampled $where] && $where ni $corners} {
            lappend corners $where
        }
    }
    return $corners
}

# A sample ("tt sample 3") or a statistic of samples ("tt, sigma of 12 samples")
proc report::sampled {where} {
    expr {[string match "* sample *" $where] || [string match "* samples" $where]}
}

proc report::number {value} {
    format %.4g $value
}

# SOURCE
# Under kind models signoff labels every figure "on the schematic". The run's
# netlists tell the truth: ota_core.spice for an extracted core and
# ota_core.schematic.spice for a schematic one.
proc report::source {run} {
    set extracted [file join $run netlists ota_core.spice]
    set schematic [file join $run netlists ota_core.schematic.spice]
    if {[file exists $extracted] && [file exists $schematic]} {
        error "$run holds both an extracted and a schematic netlist of ota_core"
    }
    if {[file exists $extracted]} {
        if {![string match "*extracted*" [lindex [read_lines $extracted] 0]]} {
            error "$extracted does not say that it was extracted"
        }
        return "extracted ota_core, other leaves schematic"
    }
    if {[file exists $schematic]} {
        return "every leaf schematic"
    }
    error "$run holds no netlist of ota_core"
}

proc report::source_words {source} {
    dict get {
        "extracted ota_core, other leaves schematic"
            "ota_core from its extraction and the other leaves from their schematics"
        "every leaf schematic"
            "every leaf from its schematic"
    } $source
}

proc report::status {text} {
    string map {" on the schematic" ""} $text
}

# TABLES
proc report::table {mode run} {
    set entries [values [file join $run spec values.csv]]
    set words [descriptions [file join $run spec table.md]]

    set order {}
    foreach entry $entries {
        set row [lindex $entry 0]
        if {$row ni $order} {
            lappend order $row
        }
        dict lappend found $row $entry
    }
    if {[llength $order] != [llength $words]} {
        error "values.csv names [llength $order] rows and table.md [llength $words]"
    }
    foreach row $order description $words {
        set worst [lindex $description 3]
        set matched 0
        foreach entry [dict get $found $row] {
            set value [lindex $entry 2]
            if {[same $value $worst]} {
                set matched 1
            }
        }
        if {!$matched} {
            error "row $row has no value equal to the worst of '[lindex $description 0]' ($worst)"
        }
    }

    set lines {}
    if {$mode eq "corners"} {
        set corners [corners $entries]
        lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit"
        foreach corner $corners {
            lappend lines "     - $corner"
        }
        lappend lines "     - Status"
        foreach row $order description $words {
            lassign $description about limit status
            set status [status $status]
            set value_at {}
            foreach entry [dict get $found $row] {
                lassign $entry - where value unit
                if {![sampled $where]} {
                    dict set value_at $where [number $value]
                }
            }
            if {[dict size $value_at] == 0} {
                continue
            }
            lappend lines "   * - $row" "     - $limit $unit"
            foreach corner $corners {
                lappend lines "     - [expr {[dict exists $value_at $corner] ? [dict get $value_at $corner] : {}}]"
            }
            lappend lines "     - $status"
        }
    } elseif {$mode eq "samples"} {
        lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit" \
            "     - Samples" "     - Mean" "     - Sigma" "     - Least" "     - Greatest" "     - Outside"
        set any 0
        foreach row $order description $words {
            lassign $description about limit status
            set numbers {}
            set misses {}
            foreach entry [dict get $found $row] {
                lassign $entry - where value unit
                if {[string match "* sample *" $where]} {
                    lappend numbers $value
                    if {[outside $value $limit]} {
                        lappend misses "[lindex $where end] ([number $value])"
                    }
                }
            }
            if {[llength $numbers] == 0} {
                continue
            }
            set any 1
            lassign [statistics $numbers] count mean sigma least greatest
            lappend lines "   * - $row" "     - $limit $unit" "     - $count" "     - [number $mean]" \
                "     - [number $sigma]" "     - [number $least]" "     - [number $greatest]" \
                "     - [expr {[llength $misses] ? [join $misses {, }] : {none}}]"
        }
        if {!$any} {
            error "no row of the run has samples"
        }

        # Rows judged on a statistic of the samples (sigma, mean, 3sigma)
        set statistic_lines {}
        foreach row $order description $words {
            lassign $description about limit status
            set status [status $status]
            set figures {}
            set label ""
            foreach entry [dict get $found $row] {
                lassign $entry - where value unit
                if {[regexp {^(\S+), (\S+) of (\d+) samples$} $where -> corner statistic count]} {
                    lappend figures [number $value]
                    set label "$statistic of $count at $corner"
                }
            }
            if {[llength $figures] > 0} {
                lappend statistic_lines "   * - $row" "     - $limit $unit" "     - $label" \
                    "     - [join $figures { to }]" "     - $status"
            }
        }
        if {[llength $statistic_lines] > 0} {
            lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit" \
                "     - Statistic" "     - Value" "     - Status" {*}$statistic_lines
        }
    } else {
        error "unknown table $mode"
    }
    join $lines \n
}

# DOCUMENT
proc report::document {mode run title command} {
    set table [table $mode $run]
    set words [source_words [source $run]]
    set lines [list ".. Generated by scripts/report_table.tcl from the run below; do not edit." "" \
        $title [string repeat = [string length $title]] "" \
        "The table comes from the run below, with" "$words." "" "    $command" "" $table]
    join $lines \n
}

proc report::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: report_table.tcl corners|samples RUN TITLE COMMAND"
    }
    puts [document {*}$arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "report_table: $message"
        exit 1
    }
}
