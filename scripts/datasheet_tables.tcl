#!/usr/bin/env tclsh
# Usage: datasheet_tables.tcl CONFIG RUN COMMAND > FILE.rst
# CONFIG is the configuration that RUN was made from, and COMMAND the
# command that made RUN.

source [file join [file dirname [file normalize [info script]]] report_table.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # BENCHES
    # Every bench that a row names needs its group and kind here, so a new
    # bench stops the script until it is placed.
    variable groups {
        "Amplifier"
        "Gain steps"
        "Trim and calibration"
        "Real-number model"
        "Trim logic"
        "I/Q pair"
    }
    variable benches {
        closed_loop  {"Amplifier" core}
        dm_loop      {"Amplifier" core}
        cm_loop      {"Amplifier" core}
        cm_shift     {"Amplifier" core}
        hd3          {"Amplifier" core}
        noise        {"Amplifier" core}
        supply       {"Amplifier" core}
        startup      {"Amplifier" core}
        headroom_op  {"Amplifier" core}
        gain_steps   {"Gain steps" core}
        gain_change  {"Gain steps" core}
        trim_range   {"Trim and calibration" core}
        channel      {"Trim and calibration" core}
        channel_neg  {"Trim and calibration" core}
        channel_max  {"Trim and calibration" core}
        channel_min  {"Trim and calibration" core}
        dac_ref      {"Trim and calibration" schematic}
        dac_dnl      {"Trim and calibration" schematic}
        iu_settling  {"Trim and calibration" schematic}
        comparator   {"Trim and calibration" schematic}
        model        {"Real-number model" model}
        logic        {"Trim logic" Icarus}
        flow         {"Trim logic" OpenROAD}
        iq_split     {"I/Q pair" core}
        iq_match     {"I/Q pair" core}
        iq_channel   {"I/Q pair" core}
        iq_crosstalk {"I/Q pair" core}
    }
}

# CONFIGURATION
# The [[spec]] rows of a configuration and of the files it includes, in the
# order that signoff lists them. Only the TOML that the configurations use
# is read: one key = value a line, with strings, numbers, booleans, one-line
# arrays and one-line inline tables. Anything else stops the script.
proc datasheet::spec_rows {path} {
    variable root
    set rows {}
    set table ""
    set number 0
    foreach line [report::read_lines $path] {
        incr number
        regexp {^((?:[^"#]|"[^"]*")*)} $line -> line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows {}
            }
            continue
        }
        if {[regexp {^\[([\w.]+)\]$} $line -> table]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key text]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$table eq "" && $key eq "include"} {
            lappend rows {*}[spec_rows [file join $root [value $text $path:$number]]]
        } elseif {$table eq "spec"} {
            set row [lindex $rows end]
            dict set row $key [value $text $path:$number]
            lset rows end $row
        }
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] row has no name or no figure"
        }
    }
    return $rows
}

proc datasheet::value {text place} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table {}
        foreach {- key item} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,]+)} $inside] {
            dict set table $key [value [string trim $item] $place]
        }
        if {[dict size $table] == 0 && [string trim $inside] ne ""} {
            error "$place: cannot read the inline table $text"
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend items [value $item $place]
            }
        }
        return $items
    }
    error "$place: cannot read the value $text"
}

# SOURCES
# signoff names the core's netlist ota_core.spice when it comes from the
# layout and ota_core.schematic.spice when it does not.
proc datasheet::source {kind run} {
    if {$kind ne "core"} {
        return $kind
    }
    set extracted [file join $run netlists ota_core.spice]
    if {[file exists $extracted]} {
        if {![string match "*extracted*" [lindex [report::read_lines $extracted] 0]]} {
            error "$extracted does not say that it was extracted"
        }
        return "extracted core, other blocks schematic"
    }
    if {[file exists [file join $run netlists ota_core.schematic.spice]]} {
        return "schematic"
    }
    error "$run holds no netlist of ota_core"
}

# MARGINS
# Distance to the nearer end of the limit, positive when it is met
proc datasheet::margin {value limit} {
    lassign [report::bounds $limit] low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# The entry {where value} of least margin, the first one on a tie
proc datasheet::worst {measured limit} {
    set worst {}
    foreach entry $measured {
        set margin [margin [lindex $entry 1] $limit]
        if {$worst eq "" || $margin < [lindex $worst 2]} {
            set worst [list {*}$entry $margin]
        }
    }
    return $worst
}

# The condition of a row with at = {...}, "gain=5" of "tt gain=5", or the
# empty string for a plain corner, a sample or a statistic of the samples
proc datasheet::condition {where} {
    if {[string match "* sample *" $where] || [report::sampled $where]} {
        return ""
    }
    join [lrange [split $where " "] 1 end] " "
}

# "tt sample 6" of 12 samples reads "tt sample 6 of 12"
proc datasheet::place {where count} {
    if {[string match "* sample *" $where]} {
        return "$where of $count"
    }
    return $where
}

# TABLES
proc datasheet::tables {config run} {
    variable groups
    variable benches
    set rows [spec_rows $config]
    set words [report::descriptions [file join $run spec table.md] 1]
    set entries [report::values [file join $run spec values.csv]]

    if {[llength $rows] != [llength $words]} {
        error "$config has [llength $rows] rows and table.md [llength $words]"
    }
    set names {}
    foreach row $rows description $words {
        set name [dict get $row name]
        if {[dict exists $row about] && [dict get $row about] ne [lindex $description 0]} {
            error "row $name reads '[dict get $row about]' in $config and '[lindex $description 0]' in table.md"
        }
        lappend names $name
    }
    set found {}
    foreach entry $entries {
        lassign $entry name where value
        if {$name ni $names} {
            error "values.csv names the row $name, which $config does not have"
        }
        dict lappend found $name [list $where $value]
    }
    # A row with at = {...} prints where as "CORNER key=value". Its values
    # go on one line for each condition, under the plain corners.
    set corners {}
    foreach corner [report::corners $entries] {
        set corner [lindex [split $corner " "] 0]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }

    foreach group $groups {
        dict set grouped $group {}
    }
    foreach row $rows description $words {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $benches $bench]} {
            error "row [dict get $row name] comes from the bench $bench, which has no group"
        }
        lassign [dict get $benches $bench] group kind
        dict lappend grouped $group [list $row $description [source $kind $run]]
    }

    set lines {}
    foreach group $groups {
        if {[llength [dict get $grouped $group]] == 0} {
            continue
        }
        lappend lines $group [string repeat ~ [string length $group]] "" \
            ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit"
        foreach corner $corners {
            lappend lines "     - $corner"
        }
        lappend lines "     - Worst" "     - Margin" "     - Source"

        foreach item [dict get $grouped $group] {
            lassign $item row description source
            lassign $description about limit status printed
            set name [dict get $row name]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set label "$about (``$name``[expr {[dict exists $row stretch] && [dict get $row stretch] ? {, stretch} : {}}])"
            set measured [expr {[dict exists $found $name] ? [dict get $found $name] : {}}]

            set samples 0
            set conditions {}
            foreach entry $measured {
                lassign $entry where value
                set condition [condition $where]
                if {![dict exists $conditions $condition]} {
                    dict set conditions $condition {}
                }
                if {[string match "* sample *" $where]} {
                    incr samples
                } elseif {![report::sampled $where]} {
                    dict set conditions $condition [lindex [split $where " "] 0] [report::number $value]
                }
            }

            if {[llength $measured] == 0} {
                dict set conditions "" {}
            } elseif {$limit eq "no limit"} {
                if {[llength $measured] != 1} {
                    error "row $name has no limit and more than one value"
                }
                lassign [lindex $measured 0] where value
                if {![report::same $value $printed]} {
                    error "row $name: [report::number $value] differs from the worst in table.md ($printed)"
                }
            } else {
                lassign [worst $measured $limit] where value margin
                if {![report::same $value $printed]} {
                    error "row $name: the worst [report::number $value] differs from the worst in table.md ($printed)"
                }
            }

            if {$limit eq "no limit" && $unit ne ""} {
                set limit_cell "no limit ($unit)"
            } else {
                set limit_cell [string trim "$limit $unit"]
            }
            dict for {condition at_corner} $conditions {
                set own {}
                foreach entry $measured {
                    if {[condition [lindex $entry 0]] eq $condition} {
                        lappend own $entry
                    }
                }
                if {[llength $own] == 0} {
                    set worst_cell "not measured"
                    set margin_cell ""
                } elseif {$limit eq "no limit"} {
                    lassign [lindex $own 0] where value
                    set worst_cell "[report::number $value] ([place $where $samples])"
                    set margin_cell "no limit"
                } else {
                    lassign [worst $own $limit] where value margin
                    set worst_cell "[report::number $value] ([place $where $samples])"
                    set margin_cell [format %+.4g $margin]
                }
                set line_label $label
                if {$condition ne ""} {
                    set line_label "$label, [string map {= " "} $condition]"
                }
                lappend lines "   * - $line_label" "     - $limit_cell"
                foreach corner $corners {
                    lappend lines [string trimright "     - [expr {[dict exists $at_corner $corner] ? [dict get $at_corner $corner] : {}}]"]
                }
                lappend lines "     - $worst_cell" [string trimright "     - $margin_cell"] "     - $source"
            }
        }
        lappend lines ""
    }
    join [lrange $lines 0 end-1] \n
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: datasheet_tables.tcl CONFIG RUN COMMAND"
    }
    lassign $arguments config run command
    set tables [tables $config $run]
    puts ".. Generated by scripts/datasheet_tables.tcl from the run below; do not edit.\n"
    puts "The tables come from\n\n    $command\n"
    puts [join {
        "A row gives its value at each corner of the run, or the worst of its"
        "mismatch samples at tt. The margin is the distance from the worst value"
        "to the nearer end of the limit, in the unit of the limit, and it is"
        "positive when the limit is met. A blank corner is one that the row does"
        "not cover. Stretch rows are reported and gate nothing."
        ""
    } \n]
    puts $tables
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet_tables: $message"
        exit 1
    }
}
