package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gain_steps-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

set amplifier [case_text amplifier_gains.spice]

proc gain_steps {replacements} {
    figures [run_bench benches/gain_steps.sp [string map $replacements $::amplifier]] \
        {gain5 gain10 gain20 error5_db error10_db error20_db step_low_db step_high_db}
}

proc db {ratio} {expr {20*log10($ratio)}}

# KNOWN ANSWERS
test gain-steps-exact {exact gains give no error and 6.02 dB steps} -body {
    lassign [gain_steps {}] gain5 gain10 gain20 error5 error10 error20 low high
    list [near $gain5 5 1e-6] [near $gain10 10 1e-6] [near $gain20 20 1e-6] \
        [near $error5 0 1e-6] [near $error10 0 1e-6] [near $error20 0 1e-6] \
        [near $low 6.0206 1e-4] [near $high 6.0206 1e-4]
} -result {1 1 1 1 1 1 1 1}

# A gain of 5 that is 2% high and a gain of 20 that is 1% low: 0.172 dB over
# 5, a low step 0.172 dB short and a high step 0.087 dB short.
test gain-steps-errors {gain errors of either sign reach the errors and the steps} -body {
    lassign [gain_steps {scale5=1 scale5=1.02 scale20=1 scale20=0.99}] - - - error5 error10 error20 low high
    list [near $error5 [db 1.02] 1e-4] [near $error10 0 1e-6] [near $error20 [db 0.99] 1e-4] \
        [near $low [expr {6.0206 - [db 1.02]}] 1e-4] [near $high [expr {6.0206 + [db 0.99]}] 1e-4]
} -result {1 1 1 1 1}

test gain-steps-errors-reversed {the same errors the other way round} -body {
    lassign [gain_steps {scale5=1 scale5=0.99 scale20=1 scale20=1.02}] - - - error5 error10 error20 low high
    list [expr {$error5 < 0}] [expr {$error20 > 0}] [near $low [expr {6.0206 - [db 0.99]}] 1e-4] \
        [near $high [expr {6.0206 + [db 1.02]}] 1e-4]
} -result {1 1 1 1}

# FAILURES
test gain-steps-swapped {pins decoded the wrong way round fail the deck} -body {
    set swapped [string map {"u(v(g1) - v(vdd)/2) ? 5" "u(v(g0) - v(vdd)/2) ? 5" "(u(v(g0) - v(vdd)/2) ? 20" "(u(v(g1) - v(vdd)/2) ? 20"} $amplifier]
    lassign [run_bench benches/gain_steps.sp $swapped] status log
    list $status [figure $log step_low_db] [regexp {not within 10%} $log]
} -result {1 {} 1}

test gain-steps-missing-cell {a deck without the amplifier fails} -body {
    set missing [string map {".subckt amplifier" ".subckt other" ".ends amplifier" ".ends other"} $amplifier]
    lassign [run_bench benches/gain_steps.sp $missing] status log
    list [expr {$status != 0}] [figure $log step_low_db]
} -result {1 {}}

test gain-steps-garbled {a garbled gain fails the deck} -body {
    lassign [run_bench benches/gain_steps.sp [string map {scale10=1 scale10=1x0} $amplifier]] status log
    list [expr {$status != 0}] [figure $log step_low_db]
} -result {1 {}}

# A gain read as an empty value once passed every comparison silently.
test gain-steps-empty {a gain read as an empty value fails the deck} -body {
    lassign [run_bench benches/gain_steps.sp $amplifier {"let gain5 = mean(at5)" "let gain5 = at5[0]"}] status log
    list $status [figure $log step_low_db] [regexp {not within 10%} $log]
} -result {1 {} 1}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
