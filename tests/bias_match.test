package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests bias_match-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

proc bias_match {{current 40u} {replacements {}}} {
    set standins [case_text bias_match_standin.spice [list iota=40u iota=$current]]
    run_bench benches/bias_match.sp $standins $replacements
}

set names {bias_pct core_pct tail_pct}

# KNOWN ANSWERS
test bias-match-nominal {40 uA into widths in the core's ratio reads zero} -body {
    lassign [figures [bias_match] $names] bias core tail
    list [near $bias 0 1e-3] [near $core 0 1e-3] [near $tail 0 1e-3]
} -result {1 1 1}

# A bias 1 % high moves the tail with it, and the core's own ratio stays.
test bias-match-bias-high {a 40.4 uA bias reads +1 % at the bias and the tail} -body {
    lassign [figures [bias_match 40.4u] $names] bias core tail
    list [near $bias 1 1e-3] [near $core 0 1e-3] [near $tail 1 1e-3]
} -result {1 1 1}

test bias-match-bias-low {a 39.2 uA bias reads -2 %} -body {
    lassign [figures [bias_match 39.2u] $names] bias core tail
    list [near $bias -2 1e-3] [near $core 0 1e-3] [near $tail -2 1e-3]
} -result {1 1 1}

# A tail 210 um wide against the core's 205 um is 2.44 % high in the
# core's ratio and at the tail, with the bias unchanged.
test bias-match-tail-wide {a wider tail reads in the core's ratio} -body {
    lassign [figures [bias_match 40u {W=205 W=210}] $names] bias core tail
    set expected [expr {100*(210/205.0 - 1)}]
    list [near $bias 0 1e-3] [near $core $expected 1e-3] [near $tail $expected 1e-3]
} -result {1 1 1}

# FAILURES
test bias-match-no-bias {a bias bank that gives no current fails the deck} -body {
    lassign [bias_match 0] status log
    list $status [figure $log tail_pct] [regexp {not near} $log]
} -result {1 {} 1}

test bias-match-half-bias {a bias at half its current fails the deck} -body {
    lassign [bias_match 20u] status log
    list $status [figure $log tail_pct] [regexp {not near} $log]
} -result {1 {} 1}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
