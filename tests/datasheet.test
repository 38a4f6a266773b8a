package require tcltest
package require fileutil
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_tables.tcl]
set case [file join $root tests cases datasheet_run]
set config [file join $case config.toml]
set scratch [file join $root build run-datasheet-[pid]]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9}
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile $path $text
}

# Copy of the case run with the given files rewritten, each from a string map
# of its own text, or dropped when the map is "delete".
proc altered {name changes} {
    set run [file join $::scratch $name]
    file delete -force $run
    file copy $::case $run
    foreach {file map} $changes {
        set path [file join $run $file]
        if {$map eq "delete"} {
            file delete $path
        } else {
            write_text $path [string map $map [fileutil::cat $path]]
        }
    }
    return $run
}

# The cells of one row in the case tables, from its name to the next row
proc row_cells {table name} {
    if {![regexp "\\(``$name``\[^\\n\]*\\n((?:     -\[^\\n\]*\\n?)+)" $table -> cells]} {
        error "no row $name"
    }
    lmap line [split [string trim $cells \n] \n] {string trim [string range $line 6 end]}
}

# A case that fails to build leaves every table test failing, not the file.
set built [catch {datasheet::tables $config $case} table]

# MARGINS
test margin-minimum {8.8 against at least 3 is 5.8 to spare} -body {
    near [datasheet::margin 8.8 {at least 3}] 5.8
} -result 1

test margin-maximum {12 against at most 10 misses by 2} -body {
    near [datasheet::margin 12 {at most 10}] -2
} -result 1

test margin-negative-limit {-65.8 dBc against at most -50 has 15.8 to spare} -body {
    near [datasheet::margin -65.8 {at most -50}] 15.8
} -result 1

test margin-window {a window is judged at its nearer end} -body {
    list [near [datasheet::margin 1.02 {at least 0.97, at most 1.03}] 0.01] \
        [near [datasheet::margin -2.5 {at least -3, at most 3}] 0.5]
} -result {1 1}

test margin-garbled {a limit that cannot be read fails} -body {
    datasheet::margin 1 {about right}
} -returnCodes error -match glob -result {*cannot read the limit*}

# WORST
test worst-minimum-order {the lowest value is worst against a minimum, in either order} -body {
    list [lindex [datasheet::worst {{tt 8.8} {ss_hot 12.5}} {at least 3}] 0] \
        [lindex [datasheet::worst {{tt 12.5} {ss_hot 8.8}} {at least 3}] 0]
} -result {tt ss_hot}

test worst-maximum-order {the highest value is worst against a maximum, in either order} -body {
    list [lindex [datasheet::worst {{tt 12} {ss_hot 4}} {at most 10}] 0] \
        [lindex [datasheet::worst {{tt 4} {ss_hot 12}} {at most 10}] 0]
} -result {tt ss_hot}

# CONFIGURATION
test config-rows {included rows come first, in the order of the files} -body {
    lmap row [datasheet::spec_rows $config] {dict get $row name}
} -result {bandwidth shift margin hd3 model_bw gain offset spread noise comparator reset setup bandwidth_gains}

test config-values {strings keep a #, comments and arrays are read} -body {
    set rows [datasheet::spec_rows $config]
    list [dict get [lindex $rows 5] about] [dict get [lindex $rows 5] max] \
        [dict get [lindex $rows 10] corners] [dict get [lindex $rows 7] stretch]
} -result {{Tone gain over 10 Rin/(Rin + Rs), case #1} 1.03 tt 1}

test config-inline-table {an inline table of conditions is read as a dict} -body {
    set row [lindex [datasheet::spec_rows $config] end]
    list [dict get $row at gain] [dict get $row at vdd]
} -result {{5 20} 1.8}

test config-inline-garbled {an inline table that is not key = value fails} -body {
    set path [file join $scratch inline.toml]
    write_text $path "\[\[spec\]\]\nname = \"gain\"\nfigure = \"closed_loop.bw_mhz\"\nat = {gain 5}\n"
    datasheet::spec_rows $path
} -returnCodes error -match glob -result {*inline.toml:4: cannot read*}

# A row with conditions gets one line for each, under the plain corners, and
# each line's worst is its own.
test table-conditions {each condition of a row has its own line and worst} -body {
    list [row_cells $table bandwidth_gains] \
        [regexp {bandwidth_gains``\), gain 20\n} $table]
} -result {{{at least 3 MHz} 12.4 9.6 {9.6 (ss_hot gain=5)} +6.6 {extracted core, other blocks schematic}} 1}

test config-garbled {a line that is not key = value fails} -body {
    set path [file join $scratch garbled.toml]
    write_text $path "\[\[spec\]\]\nname = \"gain\"\nfigure = \"closed_loop.bw_mhz\"\nmin 3\n"
    datasheet::spec_rows $path
} -returnCodes error -match glob -result {*garbled.toml:4: cannot read*}

test config-unterminated {a string without its closing quote fails} -body {
    set path [file join $scratch unterminated.toml]
    write_text $path "\[\[spec\]\]\nname = \"gain\nfigure = \"closed_loop.bw_mhz\"\n"
    datasheet::spec_rows $path
} -returnCodes error -match glob -result {*unterminated.toml:2: cannot read*}

test config-bad-value {a value that is neither string, number, boolean nor array fails} -body {
    set path [file join $scratch value.toml]
    write_text $path "\[\[spec\]\]\nname = \"gain\"\nfigure = \"closed_loop.bw_mhz\"\nmin = three\n"
    datasheet::spec_rows $path
} -returnCodes error -match glob -result {*value.toml:4: cannot read the value three*}

test config-missing {a configuration that is not there fails} -body {
    datasheet::spec_rows [file join $scratch nothing.toml]
} -returnCodes error -match glob -result {*cannot read*}

# TABLES
test table-builds {the case run gives its tables} -body {
    list $built [string match "Amplifier\n*" $table]
} -result {0 1}

test table-minimum {the worst of a minimum row and its margin} -body {
    row_cells $table bandwidth
} -result {{at least 3 MHz} 8.8 12.5 {8.8 (tt)} +5.8 {extracted core, other blocks schematic}}

test table-missed {a missed row has a negative margin} -body {
    lrange [row_cells $table shift] 3 4
} -result {{12 (tt)} -2}

test table-worst-second {a worst that comes second is found} -body {
    list [lrange [row_cells $table margin] 3 4] [lrange [row_cells $table hd3] 3 4]
} -result {{{50 (ss_hot)} +5} {{-65.8 (ss_hot)} +15.8}}

test table-window {a row with both ends takes the nearer} -body {
    lrange [row_cells $table gain] 0 4
} -result {{at least 0.97, at most 1.03} 0.995 1.02 {1.02 (ss_hot)} +0.01}

test table-samples {a mismatch row gives its worst sample} -body {
    list [row_cells $table offset] [lrange [row_cells $table comparator] 3 5]
} -result {{{at most 1 mV} {} {} {0.9 (tt sample 2 of 3)} +0.1 {extracted core, other blocks schematic}} {{-2.5 (tt sample 1 of 3)} +0.5 schematic}}

test table-no-limit {a row with no limit has no margin} -body {
    row_cells $table spread
} -result {{no limit (mV)} {} {} {0.35 (tt, sigma of 3 samples)} {no limit} {extracted core, other blocks schematic}}

test table-stretch {a stretch row says so} -body {
    list [regexp {Input noise at 1 MHz \(``noise``, stretch\)} $table] \
        [regexp {Closed-loop bandwidth \(``bandwidth``\)} $table]
} -result {1 1}

test table-not-measured {a row with no value is listed as not measured} -body {
    list [row_cells $table model_bw] [row_cells $table setup]
} -result {{{at most 10 %} {} {} {not measured} {} model} {{at least 0 ns} {} {} {not measured} {} OpenROAD}}

test table-logic {the logic's row comes from Icarus} -body {
    row_cells $table reset
} -result {{at most 0} 0 {} {0 (tt)} +0 Icarus}

test table-groups {each group has its own table in a fixed order} -body {
    regexp -all -inline -line {^[A-Z][a-z -]+$} $table
} -result {Amplifier {Trim and calibration} {Real-number model} {Trim logic}}

test table-schematic-core {a run on the core's schematic says so} -body {
    set run [altered schematic {netlists/ota_core.spice delete}]
    write_text [file join $run netlists ota_core.schematic.spice] "* ota_core\n"
    lindex [row_cells [datasheet::tables $config $run] bandwidth] end
} -result schematic

# GARBLED RUNS
test run-no-core {a run with no netlist of the core fails} -body {
    datasheet::tables $config [altered no_core {netlists/ota_core.spice delete}]
} -returnCodes error -match glob -result {*no netlist of ota_core*}

test run-no-values {a run without values.csv fails} -body {
    datasheet::tables $config [altered no_values {spec/values.csv delete}]
} -returnCodes error -match glob -result {*cannot read*values.csv*}

test run-no-table {a run without table.md fails} -body {
    datasheet::tables $config [altered no_table {spec/table.md delete}]
} -returnCodes error -match glob -result {*cannot read*table.md*}

test run-missing-column {values.csv without its netlist column fails} -body {
    datasheet::tables $config [altered column {spec/values.csv {row,where,value,unit,netlist row,where,value,unit}}]
} -returnCodes error -match glob -result {*unexpected header*}

test run-garbled-value {a value that is not a number fails} -body {
    datasheet::tables $config [altered value {spec/values.csv {shift,tt,12, shift,tt,twelve,}}]
} -returnCodes error -match glob -result {*cannot read line: shift,tt,twelve*}

test run-row-missing {table.md with a row less fails} -body {
    datasheet::tables $config [altered fewer {spec/table.md {"| Closed-loop bandwidth at gains of 5 and 20 | at least 3 | 4.2 | MHz | ss_hot gain=20 | 4.2 | 12.4 | met on the schematic |\n" ""}}]
} -returnCodes error -match glob -result {*13 rows and table.md 12*}

test run-other-words {table.md from another configuration fails} -body {
    datasheet::tables $config [altered words {spec/table.md {"| HD3 at 1 Vpp |" "| HD2 at 1 Vpp |"}}]
} -returnCodes error -match glob -result {*row hd3 reads*}

test run-other-worst {a worst that table.md does not print fails} -body {
    datasheet::tables $config [altered worst {spec/values.csv {bandwidth,tt,8.8 bandwidth,tt,7.8}}]
} -returnCodes error -match glob -result {*row bandwidth: the worst 7.8 differs*}

test run-unknown-row {values.csv naming a row the configuration lacks fails} -body {
    datasheet::tables $config [altered unknown {spec/values.csv {hd3,tt hd2,tt}}]
} -returnCodes error -match glob -result {*names the row hd2*}

test run-unknown-bench {a row from a bench with no group fails} -body {
    set path [file join $scratch bench.toml]
    write_text $path [string map {noise.vn_nv mystery.vn_nv} [fileutil::cat $config]]
    datasheet::tables $path $case
} -returnCodes error -match glob -result {*bench mystery, which has no group*}

# COMMAND LINE
test main-writes {the script writes its header, the command and the tables} -body {
    set output [exec tclsh [file join $root scripts datasheet_tables.tcl] $config $case "signoff run case.toml"]
    list [string match ".. Generated by scripts/datasheet_tables.tcl *" $output] \
        [string match "*\n    signoff run case.toml\n*" $output]
} -result {1 1}

test main-fails {a missing run exits non-zero with a message} -body {
    list [catch {exec tclsh [file join $root scripts datasheet_tables.tcl] $config [file join $scratch nothing] "x"} message] \
        [string match "*datasheet_tables: cannot read*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
