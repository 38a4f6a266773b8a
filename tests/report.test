package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts report_table.tcl]
set cases [file join $root tests cases report_run]
set scratch [file join $root build run-report-[pid]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    set handle [open [file join $::cases spec $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Copy of the case run with one file replaced, for the garbled inputs.
proc garbled {name text} {
    set run [file join $::scratch $name]
    file mkdir [file join $run spec]
    foreach file {values.csv table.md} {
        file copy -force [file join $::cases spec $file] [file join $run spec $file]
    }
    set handle [open [file join $run spec [lindex $text 0]] w]
    puts $handle [lindex $text 1]
    close $handle
    return $run
}

# STATISTICS
test statistics-known {four samples give their mean and sample sigma} -body {
    lassign [report::statistics {4 1 3 2}] count mean sigma least greatest
    list $count [near $mean 2.5 1e-12] [near $sigma 1.2909944 1e-6] $least $greatest
} -result {4 1 1 1 4}

test statistics-order {least and greatest do not depend on the order} -body {
    list [lrange [report::statistics {-1 5 2}] 3 4] [lrange [report::statistics {5 2 -1}] 3 4]
} -result {{-1 5} {-1 5}}

test statistics-one {a single sample has no spread} -body {
    report::statistics {3}
} -returnCodes error -match glob -result {*at least two*}

# LIMITS
test outside-max {a value above a maximum is outside} -body {
    list [report::outside 4 {at most 3.5}] [report::outside 3 {at most 3.5}]
} -result {1 0}

test outside-min {a value below a minimum is outside} -body {
    list [report::outside 2 {at least 3}] [report::outside 4 {at least 3}]
} -result {1 0}

test outside-both {both ends of a window are judged} -body {
    set window {at least 0, at most 4}
    list [report::outside -1 $window] [report::outside 5 $window] [report::outside 2 $window]
} -result {1 1 0}

test outside-garbled {a limit that cannot be read fails} -body {
    report::outside 1 {within reason}
} -returnCodes error -match glob -result {*cannot read the limit*}

# TABLES
test table-samples {the sample table lists each sample outside its limit} -body {
    set table [report::table samples $cases]
    list [regexp {shift\n     - at most 3.5 mV\n     - 4\n     - 2.5\n     - 1.291\n     - 1\n     - 4\n     - 1 \(4\)} $table] \
        [regexp {margin\n.*\n     - 3\n.*     - 1 \(-1\), 2 \(5\)} $table]
} -result {1 1}

test table-statistic {a row judged on a statistic is listed with its value} -body {
    set table [report::table samples $cases]
    regexp {spread\n     - at most 2 mV\n     - sigma of 3 at tt\n     - 2.5\n     - missed} $table
} -result 1

test table-corners {the corner table has one column a corner} -body {
    set table [report::table corners $cases]
    list [regexp {     - tt\n     - ss_hot\n     - Status} $table] \
        [regexp {gain\n     - at least 10 MHz\n     - 12.5\n     - 9.5\n     - missed} $table]
} -result {1 1}

test table-missing {a run without values.csv fails} -body {
    report::table samples [file join $scratch nothing]
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled-value {a value that is not a number fails} -body {
    report::table samples [garbled value {values.csv "row,where,value,unit,netlist\nshift,tt sample 1,four,mV,schematic"}]
} -returnCodes error -match glob -result {*cannot read line*}

test table-rows-differ {files from different runs fail} -body {
    report::table corners [garbled rows {table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| Closed-loop bandwidth | at least 10 | 9.5 | MHz | ss_hot | 9.5 | 12.5 | missed |"}]
} -returnCodes error -match glob -result {*names 4 rows*}

test table-rows-swapped {rows matched to the wrong words fail} -body {
    set lines [split [string trim [read_case table.md]] \n]
    set swapped [join [list {*}[lrange $lines 0 1] [lindex $lines 4] [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 5 end]] \n]
    report::table corners [garbled swapped [list table.md $swapped]]
} -returnCodes error -match glob -result {*has no value equal to the worst*}

# SOURCES
# Copy of the case run with the netlists given as {name first-line ...}.
proc with_netlists {name netlists} {
    set run [file join $::scratch $name]
    file mkdir [file join $run spec] [file join $run netlists]
    foreach file {values.csv table.md} {
        file copy -force [file join $::cases spec $file] [file join $run spec $file]
    }
    foreach {file first} $netlists {
        set handle [open [file join $run netlists $file] w]
        puts $handle "$first\n.subckt cell a b\n.ends"
        close $handle
    }
    return $run
}

set extracted {ota_core.spice "* ota_core, extracted by Magic" feedback.schematic.spice "* feedback"}
set schematic {ota_core.schematic.spice "* ota_core" feedback.schematic.spice "* feedback"}

test source-extracted {an extracted core is named with the other leaves schematic} -body {
    report::source [with_netlists extracted $extracted]
} -result {extracted ota_core, other leaves schematic}

test source-schematic {a schematic core makes every leaf schematic} -body {
    report::source [with_netlists schematic $schematic]
} -result {every leaf schematic}

test source-neither {a run without a netlist of ota_core fails} -body {
    report::source [with_netlists neither {feedback.schematic.spice "* feedback"}]
} -returnCodes error -match glob -result {*holds no netlist of ota_core}

test source-unlabelled {a core netlist that does not say it was extracted fails} -body {
    report::source [with_netlists unlabelled {ota_core.spice "* ota_core"}]
} -returnCodes error -match glob -result {*does not say that it was extracted}

test source-both {a run with both netlists of the core fails} -body {
    report::source [with_netlists both [concat $extracted $schematic]]
} -returnCodes error -match glob -result {*both an extracted and a schematic*}

test document-extracted {the corner table names the extraction and drops the schematic label} -body {
    set text [report::document corners [with_netlists extracted $extracted] "Corners" "signoff run x"]
    list [regexp {with\nota_core from its extraction and the other leaves from their schematics.\n\n    signoff run x\n} $text] \
        [regexp {on the schematic} $text] [regexp -all {\n     - missed$} $text]
} -result {1 0 1}

test document-schematic {the sample table of a schematic run says every leaf is schematic} -body {
    set text [report::document samples [with_netlists schematic $schematic] "Samples" "signoff sim x"]
    list [regexp {with\nevery leaf from its schematic.\n} $text] [regexp {on the schematic} $text] \
        [regexp {\n     - sigma of 3 at tt\n     - 2.5\n     - missed$} $text]
} -result {1 0 1}

test document-neither {a table of a run without a netlist of ota_core fails} -body {
    report::document corners [with_netlists neither {feedback.schematic.spice "* feedback"}] "Corners" "x"
} -returnCodes error -match glob -result {*holds no netlist of ota_core}

file delete -force $scratch
cleanupTests
