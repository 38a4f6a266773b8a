package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests iq_split-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

# The stand-in OTA's transconductance follows its bias line, 1 mS at the
# 40 uA that a 10 uA splitter output gives, so its gain-bandwidth moves
# exactly with the current.
set ota [case_text ota_single_pole.spice {"gdrive vss internal inp inn 1m" "bdrive vss internal i = 0.5m*v(ib)*(v(inp) - v(inn))"}]
set split "[case_text split_standin.spice]\n$ota"

proc split_run {replacements} {
    figures [run_bench benches/iq_split.sp [string map $replacements $::split]] \
        {current_pct current_i_ua current_q_ua out_headroom_mv gbw_pct gbw_i_mhz gbw_q_mhz}
}

# A level-1 diode of W/L 2.5 with kp 100 uA/V2 carries 10 uA at an overdrive
# of sqrt(0.08) V, and each output's drain sits at 0.9 V.
set headroom [expr {900 - 1e3*sqrt(0.08)}]

test iq-split-known {a Q output 1 percent wider reads Q ahead by that much} -body {
    lassign [split_run {wq=40 wq=40.4}] current i_ua q_ua margin gbw gbw_i gbw_q
    set expected [expr {100*(40/40.4 - 1)}]
    list [near $current $expected 1e-3] [near $i_ua 10 1e-3] [near $q_ua 10.1 1e-3] \
        [near $margin $headroom 0.5] [near $gbw $expected 0.01] [near $gbw_i [expr {$gbw_q/1.01}] 0.01]
} -result {1 1 1 1 1 1}

test iq-split-swapped {the same width on I reverses the sign} -body {
    lassign [split_run {wi=40 wi=40.4}] current - - - gbw
    list [near $current 1.0 1e-3] [near $gbw 1.0 0.01]
} -result {1 1}

test iq-split-equal {equal outputs read no difference} -body {
    lassign [split_run {}] current i_ua q_ua margin gbw
    list [near $current 0 1e-6] [near $i_ua 10 1e-3] [near $margin $headroom 0.5] [near $gbw 0 1e-4]
} -result {1 1 1 1}

test iq-split-dead-output {an output with no current fails the deck} -body {
    lassign [run_bench benches/iq_split.sp [string map {wq=40 wq=0.001} $split]] status log
    list $status [figure $log gbw_pct] [regexp {no current from the splitter} $log]
} -result {1 {} 1}

test iq-split-off-slope {a pole above 1 MHz fails the deck} -body {
    lassign [run_bench benches/iq_split.sp [string map {pole=50k pole=5meg} $split]] status log
    list $status [figure $log gbw_pct] [regexp {not on the one-pole slope} $log]
} -result {1 {} 1}

test iq-split-short-sweep {a sweep that stops below 2 MHz fails the deck} -body {
    lassign [run_bench benches/iq_split.sp $split {"ac dec 20 100k 10meg" "ac dec 20 100k 1.5meg"}] status log
    list $status [figure $log gbw_pct] [regexp {not measured} $log]
} -result {1 {} 1}

cleanupTests
