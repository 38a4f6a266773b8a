package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gain_change-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

set channel [case_text channel_ideal.spice]
exec make -C $root logic 2>@1

# With a time constant tau the output reaches 1% of its final value after
# tau ln(100) from 20 to 10 and from 10 to 5, where the step equals the
# final value, and after tau ln(75) from 5 to 20. +5.1 mV ends at code 40 and
# leaves 0.1475 mV at every gain, because the stand-in scales its trim with
# the gain.
proc settle_us {tau} {
    list [expr {$tau*log(100)}] [expr {$tau*log(100)}] [expr {$tau*log(75)}]
}

proc gain_change {replacements} {
    figures [run_bench benches/gain_change.sp [string map $replacements $::channel]] \
        {settle1_us settle2_us settle3_us settle_us vos10_mv vos5_mv vos20_mv gain5 gain10 gain20}
}

# KNOWN ANSWERS
test gain-change-known {a 100 ns time constant settles in its computed times} -body {
    lassign [gain_change {tau=1n tau=100n}] first second third worst at10 at5 at20 gain5 gain10 gain20
    lassign [settle_us 0.1] expected1 expected2 expected3
    set source [expr {1000/1050.0}]
    list [near $first $expected1 0.01] [near $second $expected2 0.01] [near $third $expected3 0.01] \
        [near $worst $expected1 0.01] [near $at10 0.1475 2e-3] [near $at5 0.1475 2e-3] \
        [near $at20 0.1475 2e-3] [near $gain5 [expr {5*$source}] 0.01] \
        [near $gain10 [expr {10*$source}] 0.02] [near $gain20 [expr {20*$source}] 0.04]
} -result {1 1 1 1 1 1 1 1 1 1}

# The worst settling is taken whichever change is slowest.
test gain-change-worst-first {a slow gain of 10 makes the first change the worst} -body {
    lassign [gain_change {tau=1n tau=100n slow10=1 slow10=3}] first second third worst
    lassign [settle_us 0.1] expected1
    list [near $first [expr {3*$expected1}] 0.02] [near $worst $first 1e-6] [expr {$second < $first}]
} -result {1 1 1}

test gain-change-worst-last {a slow gain of 20 makes the last change the worst} -body {
    lassign [gain_change {tau=1n tau=100n slow20=1 slow20=3}] first second third worst
    lassign [settle_us 0.1] - - expected3
    list [near $third [expr {3*$expected3}] 0.02] [near $worst $third 1e-6] [expr {$first < $third}]
} -result {1 1 1}

# An output offset is not scaled by the gain, so once trimmed at 10 it
# returns at 5 and 20 as half and twice the trim it took, referred to each
# gain from the source: 20 mV / (10 x 0.952) less its trim.
test gain-change-output-offset {an offset that does not scale with the gain shows at 5 and 20} -body {
    lassign [gain_change {offset=0 offset=20m}] - - - - at10 at5 at20
    set trimmed [expr {20.0/(10*1000/1050.0)}]
    list [expr {$at10 < 0.3}] [near $at5 [expr {$trimmed}] 0.3] [near $at20 [expr {$trimmed/2}] 0.3]
} -result {1 1 1}

# FAILURES
test gain-change-too-slow {an output still moving at the window's end fails the deck} -body {
    lassign [run_bench benches/gain_change.sp [string map {tau=1n tau=1u} $channel]] status log
    list $status [figure $log settle_us] [regexp {not within 1%} $log]
} -result {1 {} 1}

test gain-change-gain-ignored {a channel that ignores its gain pins fails the deck} -body {
    set deaf [string map {"u(v(g1) - v(vdd)/2) ? 0.5" "0 ? 0.5" "u(v(g0) - v(vdd)/2) ? 2" "0 ? 2"} $channel]
    lassign [run_bench benches/gain_change.sp $deaf] status log
    list $status [figure $log settle_us] [regexp {not about 5, 10 and 20} $log]
} -result {1 {} 1}

test gain-change-short-run {a run that ends inside the last window fails the deck} -body {
    lassign [run_bench benches/gain_change.sp $channel {"tstop=38.5u" "tstop=37u"}] status log
    list $status [figure $log settle_us] [regexp {runs past the end} $log]
} -result {1 {} 1}

test gain-change-pins-stuck {pins that never change fail the deck} -body {
    set stuck {"vpin1 pinsource1 0 pwl" "vpin1 pinsource1 0 0\n* pwl" "vpin0 pinsource0 0 pwl" "vpin0 pinsource0 0 0\n* pwl"}
    lassign [run_bench benches/gain_change.sp $channel $stuck] status log
    list $status [figure $log settle_us] [regexp {did not apply every gain change} $log]
} -result {1 {} 1}

test gain-change-missing-output {a missing output node fails the deck} -body {
    lassign [run_bench benches/gain_change.sp $channel {"v = v(outp) - v(outn)" "v = v(missing) - v(outn)"}] status log
    list [expr {$status != 0}] [figure $log settle_us]
} -result {1 {}}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
