package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]
set cases [file join $root tests cases records]
set scratch [file join $root build run-records-[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    records::read_text [file join $::cases $name]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set extracted {fit {extracted ota_core, other leaves schematic} transistors {extracted ota_core, other leaves schematic}}

proc case_runs {} {
    foreach kind {transfer calibration_low calibration_high spectrum} {
        dict set runs $kind [records::parse [read_case $kind.txt]]
    }
    return $runs
}

# The case holds 9 planted offsets and a tone of 8 periods.
proc case_corner {} {
    set records::count 9
    set records::periods 8
    records::corner [records::parameters [file join $::cases fit_parameters.txt]] [case_runs] \
        [file join $::cases spectrum.dat]
}

# HARMONICS
test harmonics-known {0.5 V with 1% third and 0.1% second harmonic reads -40 and -60 dBc} -body {
    set amplitudes [records::harmonics [records::read_samples [file join $cases spectrum.dat]] 8 9]
    set fundamental [lindex $amplitudes 0]
    list [near $fundamental 0.5 1e-9] \
        [near [records::dbc [lindex $amplitudes 1] $fundamental] -60.0 0.01] \
        [near [records::dbc [lindex $amplitudes 2] $fundamental] -40.0 0.01] \
        [expr {[records::dbc [lindex $amplitudes 3] $fundamental] < -200}]
} -result {1 1 1 1}

test harmonics-offset {a DC level leaves every harmonic alone} -body {
    set samples [records::read_samples [file join $cases spectrum.dat]]
    set shifted [lmap sample $samples {expr {$sample + 0.3}}]
    set plain [records::harmonics $samples 8 3]
    set moved [records::harmonics $shifted 8 3]
    lmap a $plain b $moved {near $a $b 1e-12}
} -result {1 1 1}

test harmonics-part-period {samples that are not whole periods fail} -body {
    records::harmonics [lrange [records::read_samples [file join $cases spectrum.dat]] 0 398] 8 9
} -returnCodes error -match glob -result {*not a whole number*}

test harmonics-nyquist {a harmonic beyond half the sample rate fails} -body {
    records::harmonics [records::read_samples [file join $cases spectrum.dat]] 8 25
} -returnCodes error -match glob -result {*beyond half the sample rate*}

test dbc-no-fundamental {a zero fundamental fails} -body {
    records::dbc 1e-3 0.0
} -returnCodes error -match glob -result {*no fundamental*}

test samples-missing {a missing sample file fails} -body {
    records::read_samples [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

test samples-garbled {a sample that is not a number fails} -body {
    records::read_samples [scratch_file garbled.dat "0.1\n0.2\nnan0.3\n"]
} -returnCodes error -match glob -result {*cannot read line*}

# TESTBENCH LOGS
test parse-transfer {the transfer log gives 128 rows and the gain} -body {
    set parsed [records::parse [read_case transfer.txt]]
    list [llength [dict get $parsed transfer]] [dict get $parsed figures gain]
} -result {128 1.000000000e+01}

test parse-garbled {a row with a word for a number fails} -body {
    records::parse "gain = 10\ntransfer 3 0 minus\nfinished = 1"
} -returnCodes error -match glob -result {*cannot read line: transfer 3 0 minus*}

test parse-unknown {a line the testbench never prints fails} -body {
    records::parse "gain = 10\nFATAL: model/records_tb.sv:90\nfinished = 1"
} -returnCodes error -match glob -result {*cannot read line: FATAL*}

test parse-unfinished {a log without its last line fails} -body {
    records::parse [string map [list "finished = 1\n" ""] [read_case calibration_low.txt]]
} -returnCodes error -match glob -result {*did not finish*}

test parse-gain {a log without a gain fails} -body {
    records::parse "finished = 1"
} -returnCodes error -match glob -result {*no DC gain*}

test parameters-garbled {a parameter line without a number fails} -body {
    records::parameters [scratch_file garbled.txt "IU 2.5e-07\nIHALF\n"]
} -returnCodes error -match glob -result {*cannot read line: IHALF*}

test parameters-incomplete {parameters without the unit current fail} -body {
    records::parameters [scratch_file short.txt "R_IN 1000\nR_F 10000\nIHALF 1e-7\nVTRIP 0\nK3 0.05\n"]
} -returnCodes error -match glob -result {*has no IU*}

test parameters-missing {a missing parameter file fails} -body {
    records::parameters [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*cannot read*}

# TRIM TRANSFER
test transfer-known {a 0.5 mV step with one code 0.05 mV high} -body {
    set parsed [records::parse [read_case transfer.txt]]
    set summary [records::transfer [dict get $parsed transfer] 10.0]
    list [near [dict get $summary step] 0.5e-3 1e-12] [near [dict get $summary low] -16.0e-3 1e-12] \
        [near [dict get $summary high] 15.5e-3 1e-12] [near [dict get $summary range] 15.5e-3 1e-12] \
        [near [dict get $summary step_error] 0.1 1e-9] [near [dict get $summary half_unit] -0.48 1e-9] \
        [near [dict get $summary shortfall] 0.01e-3 1e-12]
} -result {1 1 1 1 1 1 1}

test transfer-sign {an output of the wrong sign fails rather than flipping the ends} -body {
    set parsed [records::parse [read_case transfer.txt]]
    records::transfer [dict get $parsed transfer] -10.0
} -returnCodes error -match glob -result {*falls with the code*}

test transfer-short {a transfer without code 63 fails} -body {
    set parsed [records::parse [read_case transfer.txt]]
    records::transfer [lrange [dict get $parsed transfer] 0 end-1] 10.0
} -returnCodes error -match glob -result {*lacks codes with half 1*}

test transfer-twice {a code given twice fails} -body {
    set rows [dict get [records::parse [read_case transfer.txt]] transfer]
    records::transfer [lreplace $rows 5 5 [lindex $rows 4]] 10.0
} -returnCodes error -match glob -result {*out of place*}

test transfer-data {the plot data has a header and codes 0 to 63 in mV with the half unit off} -body {
    set summary [records::transfer [dict get [records::parse [read_case transfer.txt]] transfer] 10.0]
    set lines [split [records::transfer_data $summary] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 41] [lindex $lines end]
} -result {65 {code offset_mv} {0 -16.0000} {40 4.0500} {63 15.5000}}

# CALIBRATION
test calibration-known {the worst residual in range and every kind of miss} -body {
    set rows [concat [dict get [records::parse [read_case calibration_low.txt]] calibration] \
        [dict get [records::parse [read_case calibration_high.txt]] calibration]]
    set summary [records::calibration $rows 10.0 0.30e-3 15.75e-3]
    list [dict get $summary count] [dict get $summary inside] [dict get $summary finished] \
        [near [dict get $summary worst] 0.32e-3 1e-12] [near [dict get $summary worst_at] 3e-3 1e-12] \
        [dict get $summary first_code] [dict get $summary last_code] \
        [lmap miss [dict get $summary misses] {lindex $miss 3}]
} -result {9 7 8 1 1 0 63 {{residual beyond the limit} {done never rose} {code below the previous offset's 46} {half unit left on}}}

test calibration-order {rows in either order give the same worst and misses} -body {
    set rows [concat [dict get [records::parse [read_case calibration_low.txt]] calibration] \
        [dict get [records::parse [read_case calibration_high.txt]] calibration]]
    set forward [records::calibration $rows 10.0 0.30e-3 15.75e-3]
    set backward [records::calibration [lreverse $rows] 10.0 0.30e-3 15.75e-3]
    expr {$forward eq $backward}
} -result 1

test calibration-negative {a negative worst keeps its sign} -body {
    set rows [dict get [records::parse [read_case calibration_low.txt]] calibration]
    lset rows 3 5 -3.4e-3
    set summary [records::calibration $rows 10.0 0.30e-3 15.75e-3]
    list [near [dict get $summary worst] -0.34e-3 1e-12] [near [dict get $summary worst_at] 0.1e-3 1e-12] \
        [llength [dict get $summary misses]]
} -result {1 1 1}

test calibration-outside {residuals beyond the range are not judged} -body {
    set rows {{-0.02 0 0 1 16 -0.04} {0.02 63 0 1 16 0.035}}
    records::calibration $rows 10.0 0.30e-3 15.75e-3
} -returnCodes error -match glob -result {*no planted offset lies within the range*}

test calibration-empty {a sweep without rows fails} -body {
    records::calibration {} 10.0 0.30e-3 15.75e-3
} -returnCodes error -match glob -result {*no rows*}

# CORNER AND DOCUMENT
test corner-known {the case corner gives its limit from the step and the comparator} -body {
    set result [case_corner]
    list [near [dict get $result limit] 0.30e-3 1e-12] [near [dict get $result trip] 0.05e-3 1e-12] \
        [near [lindex [dict get $result harmonics] 0] 0.5 1e-9] [llength [dict get $result calibration misses]]
} -result {1 1 1 4}

test corner-short-sweep {a sweep with rows missing fails} -body {
    set records::count 10
    set records::periods 8
    records::corner [records::parameters [file join $cases fit_parameters.txt]] [case_runs] \
        [file join $cases spectrum.dat]
} -returnCodes error -match glob -result {*9 rows, not 10*}

test corner-samples-missing {a spectrum without its sample file fails} -body {
    set records::count 9
    set records::periods 8
    records::corner [records::parameters [file join $cases fit_parameters.txt]] [case_runs] \
        [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

test document-misses {the document lists every miss and the short range} -body {
    set result [case_corner]
    foreach corner $records::corners {
        dict set results $corner $result
    }
    set entries [report::values [file join $cases values.csv]]
    set text [records::document $results $entries build/records/fits $records::fit_command {} $extracted]
    list [string match ".. Generated by model/records.tcl*" $text] \
        [regexp {\n    signoff sim signoff/tapvane.toml model} $text] \
        [regexp {     - 15.500\n     - 16.867\n     - 0.480\n     - 1.0e-01\n     - 0.018\n     - missed} $text] \
        [regexp {ss_hot\n     - 10.0000\n     - 0.5000\n} $text] \
        [regexp -all {residual beyond the limit} $text] \
        [regexp {5 of the 5 excesses exceed} $text] \
        [regexp {\n     - not run\n} $text] \
        [regexp {\n     - -40.0\n     - -74.1\n     - \+34.1\n} $text] \
        [records::misses $results]
} -result {1 1 1 1 5 1 1 1 25}

test document-notes {a note follows the opening paragraph} -body {
    set result [case_corner]
    foreach corner $records::corners {
        dict set results $corner $result
    }
    set entries [report::values [file join $cases values.csv]]
    set text [records::document $results $entries build/fits "" [list "The transistor run is older."] $extracted]
    list [regexp {schematics.\n\nThe transistor run is older.\n\nTrim transfer} $text] \
        [regexp {earlier\s+fit\s+run\s+in\s+``build/fits``} $text]
} -result {1 1}

# SOURCES
test document-extracted {both runs on the extracted core are named so, never as the schematic} -body {
    set result [case_corner]
    foreach corner $records::corners {
        dict set results $corner $result
    }
    set entries [report::values [file join $cases values.csv]]
    set text [records::document $results $entries build/fits "" {} $extracted]
    list [regexp -all {ota_core\s+from\s+its\s+extraction\s+and\s+the\s+other\s+leaves\s+from\s+their\s+schematics} $text] \
        [regexp {on the schematic} $text]
} -result {2 0}

test document-mixed {a schematic fit beside an extracted transistor run names each} -body {
    set result [case_corner]
    foreach corner $records::corners {
        dict set results $corner $result
    }
    set entries [report::values [file join $cases values.csv]]
    set sources {fit {every leaf schematic} transistors {extracted ota_core, other leaves schematic}}
    set text [records::document $results $entries build/fits "" {} $sources]
    list [regexp {fit\s+run\s+in\s+``build/fits``,\s+with\s+every\s+leaf\s+from\s+its\s+schematic,} $text] \
        [regexp {``build/signoff/tapvane``,\s+with\s+ota_core\s+from\s+its\s+extraction} $text]
} -result {1 1}

test document-wrap {prose folds at 78 columns without splitting a literal} -body {
    set line "[string repeat {word } 12]``signoff run signoff/tapvane.toml`` and ``b c``"
    set lines [split [records::wrap "$line\n    [string repeat x 90]"] \n]
    list [lindex $lines 1] [string length [lindex $lines end]]
} -result {{``signoff run signoff/tapvane.toml`` and ``b c``} 94}

test document-table {a table row of the wrong width fails} -body {
    records::table {Corner Value} {{tt 1 2}}
} -returnCodes error -match glob -result {*3 cells under 2 headings*}

test main-no-core {a transistor run without a netlist of ota_core stops the records} -body {
    set run [file join $scratch transistors]
    file mkdir [file join $run spec] [file join $run netlists]
    file copy -force [file join $cases values.csv] [file join $run spec values.csv]
    records::main [list -reuse [file join $scratch fits] -transistors $run]
} -returnCodes error -match glob -result {*transistors holds no netlist of ota_core}

# BENCH TIMES
# A run folder whose command file is written at start and its log seconds later
proc timed_run {run bench folder seconds {log run.log}} {
    set path [file join $run spec $bench $folder]
    file mkdir $path
    foreach name [list $log.cmd $log] {
        close [open [file join $path $name] w]
    }
    file mtime [file join $path $log.cmd] 1000000000
    file mtime [file join $path $log] [expr {1000000000 + $seconds}]
}

test times-known {totals, counts and the longest run per bench} -body {
    set run [file join $scratch times]
    timed_run $run cm_shift tt 160
    timed_run $run cm_shift ss_hot 175
    timed_run $run channel tt 36
    timed_run $run supply tt 3
    set times [records::bench_times $run]
    list [dict get $times cm_shift] [dict get $times channel] [records::longest $times 2]
} -result {{2 335 175} {1 36 36} {{cm_shift 2 335 175} {channel 1 36 36}}}

test times-order {the longest total comes first in either order of the folders} -body {
    set run [file join $scratch order]
    timed_run $run alpha tt 10
    timed_run $run beta tt 40
    set first [lindex [records::longest [records::bench_times $run] 1] 0 0]
    set run [file join $scratch reverse]
    timed_run $run alpha tt 40
    timed_run $run beta tt 10
    list $first [lindex [records::longest [records::bench_times $run] 1] 0 0]
} -result {beta alpha}

test times-command {a command bench is timed from its command.log} -body {
    set run [file join $scratch command]
    timed_run $run model tt 120 command.log
    timed_run $run model ss_hot 80 command.log
    timed_run $run supply tt 3
    set times [records::bench_times $run]
    list [dict get $times model] [dict get $times supply]
} -result {{2 200 120} {1 3 3}}

test times-no-log {a run folder without its log fails} -body {
    set run [file join $scratch nolog]
    timed_run $run supply tt 3
    file mkdir [file join $run spec supply ss_hot]
    records::bench_times $run
} -returnCodes error -match glob -result {*holds no run.log or command.log*}

test times-no-runs {a run with no bench folders fails} -body {
    records::bench_times [file join $scratch empty]
} -returnCodes error -match glob -result {no bench runs in*}

test times-section {the section tables the five longest benches} -body {
    set run [file join $scratch section]
    foreach bench {a b c d e f} seconds {1 2 3 4 5 6} {
        timed_run $run $bench tt $seconds
    }
    set text [records::times_section [records::bench_times $run] $run {signoff run x}]
    list [regexp {Longest benches} $text] [regexp -all {   \* - ``} $text] [regexp {``a``} $text]
} -result {1 5 0}

# JOBS
test jobs-status {jobs run two at a time and a failing one keeps its status} -body {
    set jobs {}
    foreach {name code} {first 0 second 3 third 0} {
        lappend jobs [list $name [list sh -c "echo $name; exit $code"] [file join $scratch $name.log]]
    }
    set outcomes [records::run_jobs $jobs 2]
    list [lsort [dict keys $outcomes]] [lindex [dict get $outcomes second] 0] \
        [string trim [lindex [dict get $outcomes third] 1]] [file exists [file join $scratch first.log]]
} -result {{first second third} 1 third 1}

file delete -force $scratch
cleanupTests
