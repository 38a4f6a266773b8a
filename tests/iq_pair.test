package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests iq_pair-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

set pair "[case_text channel_ideal.spice]\n[case_text pair_ideal.spice]"
exec make -C $root logic 2>@1

# The pair's benches include the design's pair file, which holds the
# analog part and the logic. The stand-in replaces the analog part, so a
# copy of the bench takes only the logic's subcircuit from that file.
proc pair_bench {bench {logic 0}} {
    set text [read_text [file join $::root $bench]]
    set include {.include $ROOT/design/tapvane_iq.spice}
    set replacement "* design/tapvane_iq.spice replaced by the stand-in"
    if {$logic} {
        set design [read_text [file join $::root design tapvane_iq.spice]]
        if {![regexp {\n(\.subckt tapvane_iq .*?\.ends tapvane_iq)\s*\n} $design -> top]} {
            error "no tapvane_iq subcircuit in the design's pair file"
        }
        set replacement $top
    }
    if {[string first $include $text] < 0} {
        error "$bench does not include the design's pair file"
    }
    set path [file join $::scratch "copy[incr ::deck_count]_[file tail $bench]"]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $include $replacement] $text]
    close $handle
    return $path
}

proc pair_run {bench standins {replacements {}}} {
    run_bench [pair_bench $bench [string match *iq_channel* $bench]] $standins $replacements
}

# MATCH
# Gain ratio g and phase p of I over Q give the image rejection
# (1 + 2g cos p + g^2)/(1 - 2g cos p + g^2). A time constant tau puts a
# phase of -atan(2 pi f tau) on its channel at 1 MHz, and divides its gain
# by sqrt(1 + (2 pi f tau)^2).
proc match_expected {gain_i gain_q tau_i tau_q} {
    set twopi [expr {2*acos(-1)*1e6}]
    set ratio [expr {double($gain_i)/$gain_q*hypot(1, $twopi*$tau_q)/hypot(1, $twopi*$tau_i)}]
    set phase [expr {atan($twopi*$tau_q) - atan($twopi*$tau_i)}]
    set cross [expr {2*$ratio*cos($phase)}]
    set square [expr {$ratio*$ratio}]
    list [expr {20*log10($ratio)}] [expr {$phase*180/acos(-1)}] \
        [expr {10*log10((1 + $cross + $square)/(1 - $cross + $square))}]
}

proc match_run {replacements} {
    figures [pair_run benches/iq_match.sp [string map $replacements $::pair]] \
        {gain_diff_db phase_diff_deg irr_db gain_i_1meg gain_q_1meg}
}

test iq-match-known {a lower, slower Q reads as I ahead and larger} -body {
    lassign [match_run {gpins_q=10 gpins_q=10.1 tau_q=1n tau_q=20n}] gain phase irr at_i at_q
    lassign [match_expected 10 10.1 1e-9 20e-9] expected_gain expected_phase expected_irr
    set source [expr {20*1000/1050.0}]
    list [near $gain $expected_gain 1e-4] [near $phase $expected_phase 1e-3] \
        [near $irr $expected_irr 0.01] [near $at_i [expr {$source*cos(atan(2*acos(-1)*1e-3))}] 1e-3] \
        [near $at_q [expr {1.01*$source*cos(atan(2*acos(-1)*2e-2))}] 1e-3]
} -result {1 1 1 1 1}

test iq-match-swapped {the same error on I reverses both signs} -body {
    lassign [match_run {gpins_i=10 gpins_i=10.1 tau_i=1n tau_i=20n}] gain phase irr
    lassign [match_expected 10.1 10 20e-9 1e-9] expected_gain expected_phase expected_irr
    list [near $gain $expected_gain 1e-4] [near $phase $expected_phase 1e-3] \
        [near $irr $expected_irr 0.01] [expr {$gain > 0}] [expr {$phase < 0}]
} -result {1 1 1 1 1}

test iq-match-equal {equal channels read no difference and the floored rejection} -body {
    lassign [match_run {}] gain phase irr
    list [near $gain 0 1e-6] [near $phase 0 1e-6] [near $irr [expr {10*log10(4e12)}] 0.01]
} -result {1 1 1}

test iq-match-dead-channel {a channel 20 percent low fails the deck} -body {
    lassign [pair_run benches/iq_match.sp [string map {gpins_q=10 gpins_q=8} $pair]] status log
    list $status [figure $log gain_diff_db] [regexp {not within 10%} $log]
} -result {1 {} 1}

test iq-match-short-sweep {a sweep that stops below 1 MHz fails the deck} -body {
    lassign [pair_run benches/iq_match.sp $pair {"ac dec 20 100k 10meg" "ac dec 20 100k 500k"}] status log
    list $status [figure $log gain_diff_db] [regexp {not measured} $log]
} -result {1 {} 1}

# CALIBRATION
# A planted offset o (in mV) ends at the largest code c whose half-on trial
# trim 2c - 63.5 lies below o/0.283, and leaves o - 0.283 (2c - 62.5):
# codes 59 and 4 for +15.5 and -15.5 mV. The stand-in draws its supply
# source, 10 uA through the splitter's input and 1.8 V over 110 kOhm for each
# channel's reference.
set residual_high [expr {abs(15.5 - 0.283*(2*59 - 62.5))}]
set residual_low [expr {abs(-15.5 - 0.283*(2*4 - 62.5))}]

proc channel_run {standins {replacements {}}} {
    figures [pair_run benches/iq_channel.sp $standins $replacements] \
        {vos_i_mv vos_q_mv gain_i gain_q done_level done_us idd_ma}
}

test iq-channel-known {opposite offsets end at their known residuals} -body {
    lassign [channel_run [string map {{clockfeed=0 supply=0} {clockfeed=0 supply=1m}} $pair]] \
        offset_i offset_q gain_i gain_q done done_us idd
    set source [expr {10*1000/1050.0}]
    list [near $offset_i $residual_high 2e-3] [near $offset_q $residual_low 2e-3] \
        [near $gain_i $source 1e-3] [near $gain_q $source 1e-3] [near $done 1 1e-3] \
        [near $done_us 17.5 0.05] [near $idd [expr {1 + 0.01 + 2*1.8/110}] 1e-3]
} -result {1 1 1 1 1 1 1}

test iq-channel-swapped {swapped offsets swap the residuals} -body {
    lassign [channel_run $pair {"offset_i=15.5m offset_q=-15.5m" "offset_i=-15.5m offset_q=15.5m"}] \
        offset_i offset_q
    list [near $offset_i $residual_low 2e-3] [near $offset_q $residual_high 2e-3]
} -result {1 1}

# An output offset of 250 mV on Q lies past the trim's range, so Q keeps
# 26.25 mV less the range's 63.5 units, while I ends as before.
test iq-channel-q-out-of-range {Q's own residual is read on Q} -body {
    lassign [channel_run [string map {offset_q=0 offset_q=250m} $pair] \
        {"offset_i=15.5m offset_q=-15.5m" "offset_i=15.5m offset_q=0"}] offset_i offset_q
    list [near $offset_i $residual_high 2e-3] [near $offset_q [expr {250/(10*1000/1050.0) - 0.283*63.5}] 0.02]
} -result {1 1}

test iq-channel-no-clock {a clock that never reaches the logic fails the deck} -body {
    lassign [pair_run benches/iq_channel.sp $pair {"rclock clocksource clk 100" "rclock clocksource clk 100\nrstopped clk vss 1"}] status log
    list $status [figure $log vos_i_mv] [regexp {done never rose} $log]
} -result {1 {} 1}

test iq-channel-dead-q {Q's outputs held at vcm fail the deck} -body {
    set dead [string map {"v = v(ownp_q) +" "v = v(vcm) + 0*v(ownp_q) +" "v = v(ownn_q) -" "v = v(vcm) + 0*v(ownn_q) -"} $pair]
    lassign [pair_run benches/iq_channel.sp $dead] status log
    list $status [figure $log vos_q_mv] [regexp {not near 9.5} $log]
} -result {1 {} 1}

test iq-channel-short-run {a run that ends inside the step's window fails the deck} -body {
    lassign [pair_run benches/iq_channel.sp $pair {"tstop=21.45u" "tstop=21u"}] status log
    list $status [figure $log vos_i_mv] [regexp {runs past the end} $log]
} -result {1 {} 1}

test iq-channel-window-on-step {an offset window that runs into the step fails the deck} -body {
    lassign [pair_run benches/iq_channel.sp $pair {"tafter_stop=19.8u" "tafter_stop=20.2u"}] status log
    list $status [figure $log vos_i_mv] [regexp {overlaps the step} $log]
} -result {1 {} 1}

# CROSSTALK
# I's tone is 1 Vpp at its output, so coupling k reads 20 log10(k). The
# clock's own part on Q is taken off and does not count.
proc crosstalk_run {replacements} {
    figures [pair_run benches/iq_crosstalk.sp [string map $replacements $::pair]] \
        {crosstalk_db swing_i_vpp clock_q_mv}
}

test iq-crosstalk-known {a coupling of 1e-3 reads -60 dB} -body {
    lassign [crosstalk_run {coupling=0 coupling=1e-3}] crosstalk swing
    list [near $crosstalk -60 0.05] [near $swing 1 0.005]
} -result {1 1}

test iq-crosstalk-larger {a coupling of 1e-2 reads -40 dB} -body {
    lassign [crosstalk_run {coupling=0 coupling=1e-2}] crosstalk
    near $crosstalk -40 0.05
} -result 1

# A square clock of 1.8 V has a 1 MHz part of 1.15 V in amplitude.
test iq-crosstalk-clock {the clock's own part on Q is not counted as crosstalk} -body {
    lassign [crosstalk_run {coupling=0 coupling=1e-3 clockfeed=0 clockfeed=1e-2}] crosstalk swing clock
    list [near $crosstalk -60 0.1] [near $clock [expr {1e-2*1e3*2*1.8/acos(-1)}] 0.2]
} -result {1 1}

test iq-crosstalk-dead-i {an I channel with no output fails the deck} -body {
    lassign [pair_run benches/iq_crosstalk.sp [string map {gpins_i=10 gpins_i=1} $pair]] status log
    list $status [figure $log crosstalk_db] [regexp {not within 10%} $log]
} -result {1 {} 1}

test iq-crosstalk-short-run {a run that ends inside the window fails the deck} -body {
    lassign [pair_run benches/iq_crosstalk.sp $pair {"tstop=10.05u" "tstop=9u"}] status log
    list $status [figure $log crosstalk_db] [regexp {not inside the run} $log]
} -result {1 {} 1}

cleanupTests
