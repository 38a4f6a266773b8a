package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests iu_settling-[pid]]
file mkdir $scratch
set deck_count 0

# HELPERS
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc standins {{parameters {}}} {
    set text [read_text [file join $::root tests cases iu_settling_standin.spice]]
    foreach {name value} $parameters {
        if {![regsub -line "(^\\.param .*\\m$name)=\\S+" $text "\\1=$value" text]} {
            error "no parameter $name in the stand-ins"
        }
    }
    return $text
}

proc run_bench {cells} {
    set folder [file join $::scratch run[incr ::deck_count]]
    file mkdir $folder
    set body [split [read_text [file join $::root benches iu_settling.sp]] "\n"]
    set handle [open [file join $folder run.sp] w]
    puts $handle [lindex $body 0]
    puts $handle ".param vdd=1.8"
    puts $handle $cells
    puts $handle [join [lrange $body 1 end] "\n"]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec timeout 60 ngspice -b run.sp 2>@1} log]
    cd $here
    list $status $log
}

proc figure {log name} {
    set value ""
    foreach {- found} [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log] {
        set value $found
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance*abs($expected)}
}

proc measured {parameters} {
    lassign [run_bench [standins $parameters]] status log
    if {$status} {
        error "iu_settling failed on the stand-ins: $log"
    }
    set figures {}
    foreach name {iu_settle_us iu_na msb_error_mv decision_error_mv} {
        dict set figures $name [figure $log $name]
    }
    return $figures
}

# KNOWN ANSWERS
# With a 10% drop and tau 5 us, iu (0.2 V above its final value at zero)
# enters the 10 mV window at 5 us ln 20 = 14.98 us. The MSB trial holds
# 0.5 net units, 0.5 * 0.1 exp(-2.4) * 250 nA * 1146 Ohm = 1.30 uV, and the
# worst trial is bit 3 at 14 us, 48.5 units, 84.5 uV.
test settling-known {settling time and decision errors of a known exponential} -body {
    set figures [measured {}]
    list [near [dict get $figures iu_settle_us] 14.98 0.02] [near [dict get $figures iu_na] 250 0.01] \
        [near [dict get $figures msb_error_mv] 1.30e-3 0.03] [near [dict get $figures decision_error_mv] 0.0845 0.03]
} -result {1 1 1 1}

test settling-overshoot {a unit current above its final value gives the same error} -body {
    set figures [measured {drop -0.1 swing -0.2}]
    list [near [dict get $figures iu_settle_us] 14.98 0.02] [near [dict get $figures decision_error_mv] 0.0845 0.03]
} -result {1 1}

test settling-unit-scale {twice the unit current gives twice the error} -body {
    set figures [measured {unit 500n}]
    list [near [dict get $figures iu_na] 500 0.01] [near [dict get $figures decision_error_mv] 0.1690 0.03]
} -result {1 1}

# MISSING OR GARBLED INPUT
test settling-still-moving {a unit current that has not settled by the end fails the run} -body {
    lassign [run_bench [standins {tau 50u}]] status log
    list [expr {$status != 0}] [figure $log decision_error_mv] [regexp {iu still moves} $log]
} -result {1 {} 1}

test settling-dead-dac {a DAC that puts out no current fails the run} -body {
    lassign [run_bench [standins {unit 0}]] status log
    list [expr {$status != 0}] [figure $log decision_error_mv] [regexp {no unit current} $log]
} -result {1 {} 1}

test settling-no-reference {a missing dac_ref fails the run} -body {
    set text [standins]
    regsub {\.subckt dac_ref.*\.ends dac_ref} $text {} text
    lassign [run_bench $text] status log
    list [expr {$status != 0}] [figure $log decision_error_mv]
} -result {1 {}}

test settling-garbled-cell {a stand-in that does not parse fails the run} -body {
    set text [string map {"v = 1 + swing*exp(-time/tau)" "v = 1 + swing*exp(-time/tau"} [standins]]
    lassign [run_bench $text] status log
    list [expr {$status != 0}] [figure $log decision_error_mv]
} -result {1 {}}

cleanupTests
