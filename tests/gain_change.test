package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gain_change-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}
source [file join $root tests bench_lib.tcl]

# The 14 dB capacitors' plates are added to the stand-in at the instance
# path of the channel's OTA. Each is 1 pF to vcm, so the bench's hold moves
# 0.9 pC while vcm ramps. While gain 5 is selected each plate is pulled to
# 0.9 V with the time constant tplate, and the output common mode moves by
# coupling times the plates' mean distance from 0.9 V.
set plates {
* PLATES
xamplifier vdd vss vcm g1 kick standin_amplifier
.ends tapvane

.subckt standin_amplifier vdd vss vcm g1 kick
xota vdd vss vcm g1 kick standin_plates
.ends standin_amplifier

.subckt standin_plates vdd vss vcm g1 kick tplate=100n coupling=0
cwp wp vcm 1p
cwn wn vcm 1p
bholdp vss wp i = u(v(g1) - v(vdd)/2)*(0.9 - v(wp))*{1p/tplate}
bholdn vss wn i = u(v(g1) - v(vdd)/2)*(0.9 - v(wn))*{1p/tplate}
bkick kick vss v = {coupling}*u(v(g1) - v(vdd)/2)*((v(wp) + v(wn))/2 - 0.9)
.ends standin_plates
}
set bare [case_text channel_ideal.spice]
set channel [string map [list \
    "v(vcm) + {common} + v(difference)/2" "v(vcm) + {common} + v(kick) + v(difference)/2" \
    "v(vcm) + {common} - v(difference)/2" "v(vcm) + {common} + v(kick) - v(difference)/2" \
    ".ends tapvane" $plates] $bare]
exec make -C $root logic 2>@1

# With a time constant tau the output reaches 1% of its final value after
# tau ln(100 |Gb - Ga|/Gb) for a change from Ga to Gb, since the signal
# dominates the output: ln(100) for the first 10 to 5 and for 20 to 10,
# ln(75) for 5 to 20, ln(50) for 10 to 20 and ln(300) for 20 to 5. +5.1 mV
# ends at code 40 and leaves 0.1475 mV at every gain, because the stand-in
# scales its trim with the gain.
proc settle_us {tau} {
    lmap ratio {100 75 100 50 300} {expr {$tau*log($ratio)}}
}

set names {settle_first5_us settle_5to20_us settle_20to10_us settle_10to20_us settle_20to5_us settle_us}

proc gain_change {replacements {bench {}}} {
    figures [run_bench benches/gain_change.sp [string map $replacements $::channel] $bench] \
        [concat $::names {vos10_mv vos5_mv vos20_mv gain5 gain10 gain20 plate_p_v plate_n_v} \
            {hold_charge_p_pc hold_charge_n_pc}]
}

# KNOWN ANSWERS
test gain-change-known {a 100 ns time constant settles in its computed times} -body {
    set values [gain_change {tau=1n tau=100n}]
    lassign [lrange $values 6 end] at10 at5 at20 gain5 gain10 gain20 platep platen chargep chargen
    set source [expr {1000/1050.0}]
    set result [lmap value [lrange $values 0 4] expected [settle_us 0.1] {near $value $expected 0.01}]
    lappend result [near [lindex $values 5] [lindex [settle_us 0.1] 4] 0.01] \
        [near $at10 0.1475 2e-3] [near $at5 0.1475 2e-3] [near $at20 0.1475 2e-3] \
        [near $gain5 [expr {5*$source}] 0.01] [near $gain10 [expr {10*$source}] 0.02] \
        [near $gain20 [expr {20*$source}] 0.04] [near $platep 0 1e-3] [near $platen 0 1e-3] \
        [near $chargep 0.9 0.02] [near $chargen 0.9 0.02]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# A plate preset away from 0.9 V moves the common mode by 0.2 x 0.9 V at
# the first switch-in only, which is back within 1% of 0.9 V after
# tplate ln(20). The later 20 to 5 finds the plates at 0.9 V.
test gain-change-plate-vdd {plates preset to vdd make the first switch-in the worst} -body {
    set values [gain_change {coupling=0 coupling=0.2} {".param plate=0" ".param plate=1"}]
    lassign $values first - - - last worst
    lassign [lrange $values end-3 end] platep platen chargep chargen
    list [near $first [expr {0.1*log(20)}] 0.01] [near $worst $first 1e-6] [expr {$last < 0.05}] \
        [near $platep 1.8 1e-3] [near $platen 1.8 1e-3] [near $chargep 0.9 0.02] [near $chargen 0.9 0.02]
} -result {1 1 1 1 1 1 1}

test gain-change-plate-vss {plates preset to vss settle the same from below} -body {
    lassign [gain_change {coupling=0 coupling=0.2}] first - - - - worst
    list [near $first [expr {0.1*log(20)}] 0.01] [near $worst $first 1e-6]
} -result {1 1}

# The worst settling is taken whichever change is slowest.
test gain-change-worst-20to10 {a slow gain of 10 makes 20 to 10 the worst} -body {
    lassign [gain_change {tau=1n tau=100n slow10=1 slow10=2}] - - third - - worst
    list [near $third [expr {2*[lindex [settle_us 0.1] 2]}] 0.02] [near $worst $third 1e-6]
} -result {1 1}

test gain-change-worst-5to20 {a slow gain of 20 makes 5 to 20 the worst} -body {
    lassign [gain_change {tau=1n tau=100n slow20=1 slow20=2}] - second - fourth - worst
    list [near $second [expr {2*[lindex [settle_us 0.1] 1]}] 0.02] [near $worst $second 1e-6] \
        [expr {$fourth < $second}]
} -result {1 1 1}

# An output offset is not scaled by the gain, so once trimmed at 10 it
# returns at 5 and 20 as half and twice the trim it took, referred to each
# gain from the source: 20 mV / (10 x 0.952) less its trim.
test gain-change-output-offset {an offset that does not scale with the gain shows at 5 and 20} -body {
    lassign [lrange [gain_change {offset=0 offset=20m}] 6 8] at10 at5 at20
    set trimmed [expr {20.0/(10*1000/1050.0)}]
    list [expr {$at10 < 0.3}] [near $at5 [expr {$trimmed}] 0.3] [near $at20 [expr {$trimmed/2}] 0.3]
} -result {1 1 1}

# FAILURES
test gain-change-too-slow {an output still moving at the window's end fails the deck} -body {
    lassign [run_bench benches/gain_change.sp [string map {tau=1n tau=1u} $channel]] status log
    list $status [figure $log settle_us] [regexp {not within 1%} $log]
} -result {1 {} 1}

# A tail slower than the window passes as a final value on its own, and is
# caught against the common mode before the changes.
test gain-change-plate-too-slow {a plate still moving at the window's end fails the deck} -body {
    lassign [run_bench benches/gain_change.sp [string map {coupling=0 coupling=0.2 tplate=100n tplate=1u} $channel]] status log
    list $status [figure $log settle_us] [regexp {not within 1%} $log]
} -result {1 {} 1}

test gain-change-gain-ignored {a channel that ignores its gain pins fails the deck} -body {
    set deaf [string map {"u(v(g1) - v(vdd)/2) ? 0.5" "0 ? 0.5" "u(v(g0) - v(vdd)/2) ? 2" "0 ? 2"} $channel]
    lassign [run_bench benches/gain_change.sp $deaf] status log
    list $status [figure $log settle_us] [regexp {not about 5, 10 and 20} $log]
} -result {1 {} 1}

test gain-change-short-run {a run that ends inside the last window fails the deck} -body {
    lassign [run_bench benches/gain_change.sp $channel {"tstop=35.45u" "tstop=35u"}] status log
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

# The hold then drives a net of its own, which takes no charge.
test gain-change-missing-plates {a channel without the plate nodes fails the deck} -body {
    lassign [run_bench benches/gain_change.sp $bare] status log
    list $status [figure $log settle_us] [regexp {holds no plate} $log]
} -result {1 {} 1}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
