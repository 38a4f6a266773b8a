package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests benches-[pid]]
file mkdir $scratch
set deck_count 0
set mutation {}

source [file join $root tests bench_lib.tcl]

set channel [case_text channel_ideal.spice]
set gain_source [expr {10*1000/1050.0}]
set unit_mv 0.283
exec make -C $root logic 2>@1

# CHANNEL
# A planted offset o (in mV) ends at the largest code c whose half-on trial
# trim 2c - 63.5 lies below o/unit, and leaves o - unit (2c - 62.5).
proc channel_check {bench before code after} {
    lassign [figures [run_bench $bench $::channel] \
        {gain gain_ratio code code_nearest code_error done_us vos_before_mv vos_after_mv}] \
        gain ratio found nearest error done found_before found_after
    list [near $gain $::gain_source 1e-3] [near $ratio 1 1e-4] [expr {$found == $code}] \
        [expr {$nearest == $code}] [expr {$error == 0}] [near $done 17.5 0.05] \
        [near $found_before $before 1e-3] [near $found_after $after 1e-3]
}

test channel-positive {+5.1 mV ends at code 40 with its known residual} -body {
    channel_check benches/channel.sp 5.1 40 0.1475
} -result {1 1 1 1 1 1 1 1}

test channel-negative {-5.1 mV ends at code 22 with its known residual} -body {
    channel_check benches/channel_neg.sp -5.1 22 0.1355
} -result {1 1 1 1 1 1 1 1}

# An output offset of 20 mV adds 2.1 mV at the source, so 7.2 mV in all
# ends at code 44 and leaves 0.0165 mV.
test channel-output-offset {an output offset is counted in the untrimmed offset} -body {
    lassign [figures [run_bench benches/channel.sp [string map {offset=0 offset=20m} $channel]] \
        {code code_nearest code_error vos_before_mv vos_after_mv}] code nearest error before after
    list $code $nearest $error [near $before 7.2 1e-3] [near $after 0.0165 1e-3]
} -result {44 44 0 1 1}

test channel-low-gain {a gain 10 percent low fails the deck} -body {
    lassign [run_bench benches/channel.sp [string map {gpins=10 gpins=9} $channel]] status log
    list $status [figure $log vos_after_mv] [regexp {not within 3%} $log]
} -result {1 {} 1}

test channel-high-gain {a gain 10 percent high fails the deck} -body {
    lassign [run_bench benches/channel.sp [string map {gpins=10 gpins=11} $channel]] status log
    list $status [figure $log vos_after_mv] [regexp {not within 3%} $log]
} -result {1 {} 1}

test channel-dead-outputs {outputs held at vcm fail the deck} -body {
    set dead [string map {"v(vcm) + {common} + v(difference)/2" v(vcm) "v(vcm) + {common} - v(difference)/2" v(vcm)} $channel]
    lassign [run_bench benches/channel.sp $dead] status log
    list $status [figure $log vos_after_mv]
} -result {1 {}}

# A comparator held low clears every bit, which leaves 5.1 + 62.5 unit.
test channel-silent-comparator {a search that never hears the comparator shows its residual} -body {
    set silent [string map {"adrive \[decision\] \[q\] standin_drive" "rsilent q vss 1k"} $channel]
    lassign [figures [run_bench benches/channel.sp $silent] {code code_nearest code_error vos_after_mv}] \
        code nearest error after
    list $code $nearest $error [near $after [expr {5.1 + 62.5*$unit_mv}] 1e-3]
} -result {0 40 40 1}

test channel-trim-sign {a trim of the wrong sign runs to a rail} -body {
    set reversed [string map {"- {step}*v(net)" "+ {step}*v(net)"} $channel]
    lassign [figures [run_bench benches/channel.sp $reversed] {code code_error vos_after_mv}] \
        code error after
    list $code $error [expr {$after > 10}]
} -result {63 22 1}

test channel-no-clock {a clock that never reaches the logic fails the deck} -body {
    set stopped [string map {"* INPUTS" "* INPUTS\nrstopped clk vss 1"} $channel]
    lassign [run_bench benches/channel.sp $stopped] status log
    list $status [figure $log vos_after_mv] [regexp {done never rose} $log]
} -result {1 {} 1}

test channel-short-run {a run that ends before the tone fails the deck} -body {
    lassign [run_bench benches/channel.sp $channel {"tstop=24.55u" "tstop=19.7u"}] status log
    list $status [figure $log vos_after_mv] [regexp {runs past the end} $log]
} -result {1 {} 1}

# meas returns 0 for a window wholly outside the run, which once read as a
# trimmed channel.
proc channel_window_outside {} {
    set late {"tafter_start=18.8u" "tafter_start=40u" "tafter_stop=19.8u" "tafter_stop=41u"}
    lassign [run_bench benches/channel.sp $::channel $late] status log
    list $status [figure $log vos_after_mv] [regexp {runs past the end} $log]
}

test channel-window-outside {a residual window outside the run fails the deck} -body {
    channel_window_outside
} -result {1 {} 1}

test channel-window-reversed {a window that ends before it starts fails the deck} -body {
    lassign [run_bench benches/channel.sp $channel {"twait_start=9.6u" "twait_start=10.8u"}] status log
    list $status [figure $log vos_before_mv] [regexp {ends before it starts} $log]
} -result {1 {} 1}

proc channel_offset_unmeasured {} {
    set missing {"avg v(difference) from=$&tafter_start" "avg v(missing) from=$&tafter_start"}
    lassign [run_bench benches/channel.sp $::channel $missing] status log
    list $status [figure $log vos_after_mv] [regexp {no output offset measured} $log]
}

test channel-offset-unmeasured {a failed offset measure fails the deck} -body {
    channel_offset_unmeasured
} -result {1 {} 1}

# TRIM RANGE
# Ends of an ideal trim whose step is scaled by positive above zero net trim
# and by negative below it, in mV at the source.
proc trim_ends {positive negative} {
    set balance [expr {0.25*($negative - $positive)}]
    list [expr {$::unit_mv*($balance + 63.5*$positive)}] \
        [expr {$::unit_mv*(62.5*$negative - $balance)}]
}

proc trim_range_check {} {
    lassign [figures [run_bench benches/trim_range.sp $::channel] \
        {gain_src positive_mv negative_mv step_mv range_mv}] gain positive negative step range
    lassign [trim_ends 1 1] expected_positive expected_negative
    list [near $gain $::gain_source 1e-4] [near $positive $expected_positive 1e-3] \
        [near $negative $expected_negative 1e-3] [near $step [expr {2*$::unit_mv}] 1e-4] \
        [near $range $expected_negative 1e-3]
}

test trim-range-known {the ideal trim spans 63.5 and 62.5 units} -body {
    trim_range_check
} -result {1 1 1 1 1}

test trim-range-output-offset {an output offset leaves the range as it is} -body {
    lassign [figures [run_bench benches/trim_range.sp [string map {offset=0 offset=-30m} $channel]] \
        {positive_mv negative_mv range_mv}] positive negative range
    lassign [trim_ends 1 1] expected_positive expected_negative
    list [near $positive $expected_positive 1e-3] [near $negative $expected_negative 1e-3] \
        [near $range $expected_negative 1e-3]
} -result {1 1 1}

test trim-range-short-positive {a short positive end sets the range} -body {
    set short [string map {"- {step}*v(net)" "- {step}*v(net)*(v(net) > 0 ? 0.8 : 1)"} $channel]
    lassign [figures [run_bench benches/trim_range.sp $short] {positive_mv negative_mv range_mv}] \
        positive negative range
    lassign [trim_ends 0.8 1] expected_positive expected_negative
    list [near $positive $expected_positive 1e-3] [near $negative $expected_negative 1e-3] \
        [near $range $expected_positive 1e-3]
} -result {1 1 1}

test trim-range-short-negative {a short negative end sets the range} -body {
    set short [string map {"- {step}*v(net)" "- {step}*v(net)*(v(net) < 0 ? 0.8 : 1)"} $channel]
    lassign [figures [run_bench benches/trim_range.sp $short] {positive_mv negative_mv range_mv}] \
        positive negative range
    lassign [trim_ends 1 0.8] expected_positive expected_negative
    list [near $positive $expected_positive 1e-3] [near $negative $expected_negative 1e-3] \
        [near $range $expected_negative 1e-3]
} -result {1 1 1}

test trim-range-dead-outputs {outputs held at vcm print no range} -body {
    set dead [string map {"v(vcm) + {common} + v(difference)/2" v(vcm) "v(vcm) + {common} - v(difference)/2" v(vcm)} $channel]
    lassign [run_bench benches/trim_range.sp $dead] status log
    figure $log range_mv
} -result {}

# The extra node has no solution at code 63, so that operating point fails.
test trim-range-failed-op {a failed operating point at an end code prints no range} -body {
    set stuck [string map {"* OUTPUTS" "bstuck stuck vss i = u(v(net) - 63)*(1 + v(stuck)*v(stuck))\nrstuck stuck vss 1meg\n* OUTPUTS"} $channel]
    lassign [run_bench benches/trim_range.sp $stuck] status log
    list [figure $log positive_mv] [figure $log range_mv]
} -result {{} {}}

# CLOSED LOOP
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}

# Gains from the source and at the pins of closed_loop.sp with the ideal
# amplifier, from its half circuit. The OTA drives A s through rout, where s
# is the sumn node, and the output carries the 1 pF load and the 170 fF preamp.
proc closed_loop_gains {f args} {
    array set p {a0 1000 pole 50e3 rout 200 rin 1e3 rf 10e3 rs 50 rload 10e3 cload 1.21e-12 csum 40e-15}
    array set p $args
    foreach name [array names p] {
        set p($name) [expr {double($p($name))}]
    }
    set w [expr {2*acos(-1)*$f}]
    set gain [cdiv [list $p(a0) 0] [list 1 [expr {$f/$p(pole)}]]]
    set r1 [expr {$p(rin) + $p(rs)}]
    set shunt [list [expr {$p(rf)/$r1 + 1}] [expr {$w*$p(csum)*$p(rf)}]]
    set load [list [expr {1/$p(rout) + 1/$p(rload) + 1/$p(rf)}] [expr {$w*$p(cload)}]]
    set forward [csub [cdiv $gain [list $p(rout) 0]] [list [expr {1/$p(rf)}] 0]]
    set output [cdiv [list [expr {$p(rf)/$r1}] 0] [cadd {1 0} [cdiv [cmul $shunt $load] $forward]]]
    set sum [cdiv [cmul $output $load] $forward]
    set pin [cdiv [cadd [list $p(rin) 0] [cmul $sum [list $p(rs) 0]]] [list $r1 0]]
    list [cabs $output] [cabs [cdiv $output $pin]]
}

# Bandwidth in MHz, gain at the pins and gain from the source.
proc closed_loop_expected {args} {
    lassign [closed_loop_gains 1e4 {*}$args] source pins
    set low 1e4
    set high 1e9
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {sqrt($low*$high)}]
        if {[lindex [closed_loop_gains $f {*}$args] 0] > $source/sqrt(2)} {set low $f} else {set high $f}
    }
    list [expr {$f/1e6}] $pins $source
}

# The deck runs at its own .param gain=10 unless nominal is given, and the
# stand-in's Rf is then the one that the gain pins select.
proc closed_loop_check {replacements args} {
    set amplifier [case_text amplifier_ideal.spice $replacements]
    set nominal 10
    if {[dict exists $args nominal]} {
        set nominal [dict get $args nominal]
        dict unset args nominal
    }
    set result [run_bench benches/closed_loop.sp $amplifier [list ".param gain=10" ".param gain=$nominal"]]
    lassign [figures $result {bw_mhz gain_pins gain_src gain_err_pct gain_err_db}] \
        bandwidth pins source error error_db
    lassign [closed_loop_expected {*}$args] expected_bandwidth expected_pins expected_source
    list [near [expr {$bandwidth/$expected_bandwidth}] 1 2e-3] [near $pins $expected_pins 1e-4] \
        [near $source $expected_source 1e-4] [near $error [expr {abs($expected_pins/$nominal - 1)*100}] 1e-3] \
        [near $error_db [expr {20*log10($expected_pins/$nominal)}] 1e-4]
}

test closed-loop-known {a single-pole OTA gives its computed bandwidth and gains} -body {
    closed_loop_check {}
} -result {1 1 1 1 1}

test closed-loop-pole {a pole twice as high gives its computed bandwidth} -body {
    closed_loop_check {pole=50k pole=100k} pole 100e3
} -result {1 1 1 1 1}

test closed-loop-gain-low {a low OTA gain gives a gain below 10 and its error} -body {
    closed_loop_check {a0=1000 a0=300} a0 300
} -result {1 1 1 1 1}

test closed-loop-gain-high {a large feedback resistor gives a gain above 10 and its error} -body {
    closed_loop_check {a0=1000 a0=1e5 rf=10k rf=10.5k} a0 1e5 rf 10.5e3
} -result {1 1 1 1 1}

# GAIN STEPS
# Each setting reaches the stand-in's Rf only through the gain pins, so a
# known answer at 5 and 20 checks both the pins and the nominal the deck
# judges against.
test closed-loop-gain-5 {a gain of 5 selects its Rf and is judged against 5} -body {
    closed_loop_check {} nominal 5 rf 5e3
} -result {1 1 1 1 1}

test closed-loop-gain-20 {a gain of 20 selects its Rf and is judged against 20} -body {
    closed_loop_check {} nominal 20 rf 20e3
} -result {1 1 1 1 1}

test closed-loop-gain-error-sign {a gain above its nominal reads as a positive error in dB} -body {
    closed_loop_check {a0=1000 a0=1e5 rf20=20k rf20=21k} nominal 20 a0 1e5 rf 21e3
} -result {1 1 1 1 1}

test closed-loop-gain-unknown {a gain that is not one of the three fails the deck} -body {
    lassign [run_bench benches/closed_loop.sp [case_text amplifier_ideal.spice] {".param gain=10" ".param gain=7"}] status log
    list $status [figure $log bw_mhz] [regexp {not one of 5, 10 and 20} $log]
} -result {1 {} 1}

# With g0 and g1 crossed, a gain of 20 selects 5 and the other way round.
proc closed_loop_crossed_pins {nominal} {
    set crossed [list ".param gain=10" ".param gain=$nominal" "gainsource0 g0 100" "gainsource0 g1 100" \
        "gainsource1 g1 100" "gainsource1 g0 100"]
    lassign [run_bench benches/closed_loop.sp [case_text amplifier_ideal.spice] $crossed] status log
    list $status [figure $log bw_mhz] [regexp "not within 10% of $nominal" $log]
}

test closed-loop-crossed-pins-20 {gain pins crossed at 20 fail the deck} -body {
    closed_loop_crossed_pins 20
} -result {1 {} 1}

test closed-loop-crossed-pins-5 {gain pins crossed at 5 fail the deck} -body {
    closed_loop_crossed_pins 5
} -result {1 {} 1}

# The outputs are ideal sources here, so nothing of the input reaches them.
test closed-loop-dead-ota {outputs held at vcm fail the deck} -body {
    set dead [case_text amplifier_ideal.spice {"+ v(internal)/2" "" "- v(internal)/2" "" rout=200 rout=1m}]
    lassign [run_bench benches/closed_loop.sp $dead] status log
    list $status [figure $log bw_mhz] [regexp {measurement failed} $log]
} -result {1 {} 1}

# THIRD HARMONIC
# The ideal OTA is linear, so the deck must set exactly 1 Vpp. A source at a
# tenth of the amplitude must stop the run.
test hd3-swing {the source amplitude gives 1 Vpp at the output} -body {
    set amplifier [case_text amplifier_ideal.spice]
    lassign [figures [run_bench benches/hd3.sp $amplifier] {vpp_v hd3_dbc}] swing hd3
    list [near $swing 1 0.01] [expr {$hd3 < -150}]
} -result {1 1}

test hd3-wrong-swing {a swing far from 1 Vpp fails the deck} -body {
    set amplifier [case_text amplifier_ideal.spice]
    lassign [run_bench benches/hd3.sp $amplifier {"let amplitude = 0.5/response" "let amplitude = 0.05/response"}] status log
    list $status [regexp {is not 1 Vpp} $log] [figure $log hd3_dbc]
} -result {1 1 {}}

# The open-loop stand-in gives g a = 0.5 V at the output, so a = 0.05 V and
# the harmonics follow from c3 alone.
proc hd3_expected {c3} {
    set cube [expr {0.05**3}]
    expr {20*log10(abs($c3)*$cube/4/(0.5 + 0.75*$c3*$cube))}
}

proc hd3_check {replacements c3} {
    set amplifier [case_text amplifier_cubic.spice $replacements]
    lassign [figures [run_bench benches/hd3.sp $amplifier] hd3_dbc] hd3
    near $hd3 [hd3_expected $c3] 0.02
}

test hd3-known {a cubic term gives its computed HD3} -body {
    list [hd3_check {} 40] [format %.1f [hd3_expected 40]]
} -result {1 -52.1}

test hd3-double {a cubic term twice as large reads 6 dB higher} -body {
    list [hd3_check {c3=40 c3=80} 80] [format %.1f [hd3_expected 80]]
} -result {1 -46.1}

test hd3-negative-cubic {a compressive cubic term reads as a magnitude} -body {
    list [hd3_check {c3=40 c3=-40} -40] [format %.1f [hd3_expected -40]]
} -result {1 -52.0}

test hd3-ignores-hd2 {a square term does not count as HD3} -body {
    hd3_check {c2=0 c2=40} 40
} -result 1

test hd3-dead-outputs {outputs held at vcm fail the deck} -body {
    set dead [case_text amplifier_cubic.spice {"v(vcm) + v(difference)/2" v(vcm) "v(vcm) - v(difference)/2" v(vcm)}]
    lassign [run_bench benches/hd3.sp $dead] status log
    list $status [figure $log hd3_dbc]
} -result {1 {}}

# A record of 0.9 us still holds the whole swing, and fourier refuses it.
test hd3-short-record {a record shorter than a period fails the deck} -body {
    set amplifier [case_text amplifier_cubic.spice]
    lassign [run_bench benches/hd3.sp $amplifier {"tran 1n 5u 3u 1n" "tran 1n 4u 3.1u 1n"}] status log
    list $status [figure $log hd3_dbc] [regexp {no harmonics from fourier} $log]
} -result {1 {} 1}

# LOOP GAIN
# Exact loop gain of the stand-ins, from loop_two_pole.spice for the OTA's
# two loops and dac_ref_two_pole.spice for the trim reference. Z is the
# impedance at the outputs: rp and cp in parallel with the bench's 10 kOhm,
# 1.21 pF and Rf into Rin + Rs with the summing node's 40 fF.
proc ota_loop_gain {f gm1 ra ca gm2 rp cp {rf 10e3}} {
    set w [expr {2*acos(-1)*$f}]
    set admittance [list [expr {1.0/$rp + 1.0/10e3}] [expr {$w*($cp + 1.21e-12)}]]
    set summing [cdiv {1 0} [list [expr {1.0/1050}] [expr {$w*40e-15}]]]
    set admittance [cadd $admittance [cdiv {1 0} [cadd [list $rf 0] $summing]]]
    set first [cdiv [list [expr {$gm1*$ra}] 0] [list 1 [expr {$w*$ra*$ca}]]]
    cdiv [cmul $first [list $gm2 0]] $admittance
}

proc dac_ref_loop_gain {f gm1 ra ca gm2 rp cp r2} {
    set w [expr {2*acos(-1)*$f}]
    set load [expr {$rp*$r2/($rp + $r2)}]
    set first [cdiv [list [expr {$gm1*$ra}] 0] [list 1 [expr {$w*$ra*$ca}]]]
    cdiv [cmul $first [list [expr {$gm2*$load}] 0]] [list 1 [expr {$w*$load*$cp}]]
}

# Margin in degrees and crossing in MHz, by bisection on |T| = 1.
proc loop_expected {gain args} {
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low*$high)}]
        if {[cabs [$gain $f {*}$args]] > 1} {set low $f} else {set high $f}
    }
    lassign [$gain $f {*}$args] re im
    list [expr {180 + atan2($im, $re)*180/acos(-1)}] [expr {$f/1e6}]
}

proc loop_check {bench standins expected} {
    lassign [figures [run_bench $bench $standins] {pm_deg ugf_mhz}] margin crossing
    lassign $expected expected_margin expected_crossing
    list [near $margin $expected_margin 0.05] [near [expr {$crossing/$expected_crossing}] 1 2e-3]
}

set ota_dm {1m 100k 159.155p 0.4m 5k 61p}
set ota_cm {0.5m 100k 159.155p 0.4m 5k 61p}
set reference {1m 100k 1.59155n 1m 10k 31.831p 10k}
proc numbers {values} {
    lmap value $values {string map {k e3 m e-3 u e-6 n e-9 p e-12} $value}
}

test dm-loop-known {the differential loop gives its computed margin} -body {
    loop_check benches/dm_loop.sp [case_text loop_two_pole.spice] \
        [loop_expected ota_loop_gain {*}[numbers $ota_dm]]
} -result {1 1}

test cm-loop-known {the common-mode loop gives its computed margin} -body {
    loop_check benches/cm_loop.sp [case_text loop_two_pole.spice] \
        [loop_expected ota_loop_gain {*}[numbers $ota_cm]]
} -result {1 1}

test dac-ref-loop-known {the reference loop gives its computed margin} -body {
    loop_check benches/dac_ref.sp [case_text dac_ref_two_pole.spice] \
        [loop_expected dac_ref_loop_gain {*}[numbers $reference]]
} -result {1 1}

# The loop benches take the gain parameter too, and each setting loads the
# outputs with its own Rf.
proc loop_check_at {bench values nominal rf} {
    set standins [case_text loop_two_pole.spice]
    lassign [figures [run_bench $bench $standins [list ".param gain=10" ".param gain=$nominal"]] {pm_deg ugf_mhz}] \
        margin crossing
    lassign [loop_expected ota_loop_gain {*}[numbers $values] $rf] expected_margin expected_crossing
    list [near $margin $expected_margin 0.05] [near [expr {$crossing/$expected_crossing}] 1 2e-3]
}

test dm-loop-gain-20 {the differential loop at a gain of 20 sees its own Rf} -body {
    loop_check_at benches/dm_loop.sp $ota_dm 20 20e3
} -result {1 1}

test cm-loop-gain-5 {the common-mode loop at a gain of 5 sees its own Rf} -body {
    loop_check_at benches/cm_loop.sp $ota_cm 5 5e3
} -result {1 1}

# Halving cp nearly doubles the second pole, and doubling gm2 the crossing.
test dm-loop-second-pole {a second pole twice as high gives its computed margin} -body {
    loop_check benches/dm_loop.sp [case_text loop_two_pole.spice {cp=61p cp=30.5p}] \
        [loop_expected ota_loop_gain {*}[numbers [lreplace $ota_dm 5 5 30.5p]]]
} -result {1 1}

test cm-loop-second-stage {a second stage twice as strong gives its computed margin} -body {
    loop_check benches/cm_loop.sp [case_text loop_two_pole.spice {gmc2=0.4m gmc2=0.8m}] \
        [loop_expected ota_loop_gain {*}[numbers [lreplace $ota_cm 3 3 0.8m]]]
} -result {1 1}

test dac-ref-loop-second-pole {a second pole twice as high gives its computed margin} -body {
    loop_check benches/dac_ref.sp [case_text dac_ref_two_pole.spice {cp=31.831p cp=15.9155p}] \
        [loop_expected dac_ref_loop_gain {*}[numbers [lreplace $reference 5 5 15.9155p]]]
} -result {1 1}

# The step is 2 Iu through the Rin path at tt and the mixer, 1146 Ohm.
test dac-ref-unit {the reference's own figures read the stand-in's unit} -body {
    lassign [figures [run_bench benches/dac_ref.sp [case_text dac_ref_two_pole.spice]] {iu_na step_mv}] unit step
    list [near $unit 270 1e-3] [near $step 0.61884 1e-4]
} -result {1 1}

# Each copy of the measure must stop on each bad loop. Every entry is a
# replacement in the stand-ins or in the deck.
set loop_failures {
    dm {
        bench benches/dm_loop.sp standins loop_two_pole.spice
        weak {gm1=1m gm1=1n}
        sign {"gdrivep vss outp" "gdrivep outp vss" "gdriven outn vss" "gdriven vss outn"}
        sweep {"ac dec 40 1k 2g" "ac dec 40 1k 10k"}
        current {"alter ip ac = 1" "alter ip ac = 0" "alter in ac = -1" "alter in ac = 0"}
        voltage {"dc 0 ac 1" "dc 0 ac 0" "dc 0 ac -1" "dc 0 ac 0"}
    }
    cm {
        bench benches/cm_loop.sp standins loop_two_pole.spice
        weak {gmc1=0.5m gmc1=0.5n}
        sign {"gcommonoutp vss outp" "gcommonoutp outp vss" "gcommonoutn vss outn" "gcommonoutn outn vss"}
        sweep {"ac dec 40 1k 2g" "ac dec 40 1k 10k"}
        current {"alter ip ac = 1" "alter ip ac = 0" "alter in ac = 1" "alter in ac = 0"}
        voltage {"dc 0 ac 1" "dc 0 ac 0"}
    }
    dac-ref {
        bench benches/dac_ref.sp standins dac_ref_two_pole.spice
        weak {gm1=1m gm1=1u}
        sign {"gdrive vss drive" "gdrive drive vss"}
        sweep {"ac dec 20 10 1g" "ac dec 20 10 1k"}
        current {"alter ii ac = 1" "alter ii ac = 0"}
        voltage {"dc 0 ac 1" "dc 0 ac 0"}
    }
}

proc loop_failure {setting standin_map deck_map message} {
    set standins [case_text [dict get $setting standins] $standin_map]
    lassign [run_bench [dict get $setting bench] $standins $deck_map] status log
    list $status [figure $log pm_deg] [figure $log ugf_mhz] [regexp $message $log]
}

foreach {name setting} $loop_failures {
    test $name-loop-below-one "a loop gain below 1 fails the $name deck" -body {
        loop_failure $setting [dict get $setting weak] {} {below 1 at the lowest}
    } -result {1 {} {} 1}
    test $name-loop-wrong-sign "a loop of the wrong sign fails the $name deck" -body {
        loop_failure $setting [dict get $setting sign] {} {not that of a negative feedback}
    } -result {1 {} {} 1}
    test $name-loop-no-crossing "a sweep that ends above the crossing fails the $name deck" -body {
        loop_failure $setting {} [dict get $setting sweep] {never falls below 1}
    } -result {1 {} {} 1}
    test $name-loop-no-current "a missing current injection fails the $name deck" -body {
        loop_failure $setting {} [dict get $setting current] {unmoved}
    } -result {1 {} {} 1}
    test $name-loop-no-voltage "a missing voltage injection fails the $name deck" -body {
        loop_failure $setting {} [dict get $setting voltage] {unmoved}
    } -result {1 {} {} 1}
}

# COMMON-MODE SHIFT
# With rout near zero the output common mode is exactly vcm + shift +
# linear vd + square vd^2, which is shift + 0.25 square +/- 0.5 linear at
# the +/-0.5 V points. Newton's tolerance leaves about 1 uV.
proc cm_shift_check {shift linear square} {
    set amplifier [case_text amplifier_ideal.spice \
        [list rout=200 rout=1m shift=0 shift=$shift linear=0 linear=$linear square=0 square=$square]]
    lassign [figures [run_bench benches/cm_shift.sp $amplifier] {shift_mv setpoint_mv}] worst setpoint
    set ends {}
    foreach sign {1 0 -1} {
        lappend ends [expr {abs($shift + $sign*0.5*$linear + abs($sign)*0.25*$square)*1e3}]
    }
    list [near $worst [tcl::mathfunc::max {*}$ends] 5e-3] [near $setpoint [expr {$shift*1e3}] 5e-3]
}

test cm-shift-square {a square law gives its shift at both ends} -body {
    cm_shift_check 0 0 0.04
} -result {1 1}

test cm-shift-negative {a downward shift reads as a positive magnitude} -body {
    cm_shift_check 0 0 -0.04
} -result {1 1}

test cm-shift-high-end {the larger shift at the positive end is taken} -body {
    cm_shift_check 0 0.01 0.04
} -result {1 1}

test cm-shift-low-end {the larger shift at the negative end is taken} -body {
    cm_shift_check 0 -0.01 0.04
} -result {1 1}

test cm-shift-setpoint {an offset at zero output counts and keeps its sign} -body {
    cm_shift_check -20e-3 0 -0.04
} -result {1 1}

test cm-shift-setpoint-worst {a setpoint larger than the ends is taken} -body {
    cm_shift_check 12e-3 0 -0.04
} -result {1 1}

test cm-shift-dead-ota {outputs held at vcm fail the deck} -body {
    set dead [case_text amplifier_ideal.spice {"+ v(internal)/2" "" "- v(internal)/2" "" rout=200 rout=1m}]
    lassign [run_bench benches/cm_shift.sp $dead] status log
    list $status [figure $log shift_mv] [regexp {did not reach} $log]
} -result {1 {} 1}

test cm-shift-no-operating-point {an operating point that fails stops the deck} -body {
    set clash [case_text amplifier_ideal.spice [list "rinternal internal vss {a0/1m}" \
        "rinternal internal vss {a0/1m}\nvclash1 clash vss 1\nvclash2 clash vss 2" rout=200 rout=1m]]
    lassign [run_bench benches/cm_shift.sp $clash] status log
    list $status [figure $log shift_mv] [regexp {no operating point} $log]
} -result {1 {} 1}

# The plot sweep writes v-sweep, vout and shift for 241 points, and every
# row must follow the stand-in's square law to within the sweep's Newton
# tolerance, which leaves up to 4 uV.
proc cm_shift_sweep_check {} {
    set amplifier [case_text amplifier_ideal.spice {rout=200 rout=1m square=0 square=0.04}]
    lassign [run_bench benches/cm_shift.sp $amplifier {".param plot_sweep=0" ".param plot_sweep=1"}] status log
    set data [file join $::scratch cm_shift$::deck_count cm_shift.dat]
    if {$status || ![file exists $data]} {
        return [list $status no-data]
    }
    set lines [split [string trim [read_text $data]] "\n"]
    set worst 0
    foreach line [lrange $lines 1 end] {
        lassign $line sweep vout shift
        set worst [expr {max($worst, abs($shift - 0.04*$vout**2))}]
    }
    list $status [join [lindex $lines 0]] [llength $lines] [expr {$worst < 1e-5}]
}

test cm-shift-plot-sweep {the plot sweep writes every point on the known law} -body {
    cm_shift_sweep_check
} -result {0 {v-sweep vout shift} 242 1}

test cm-shift-no-sweep {the judged run writes no plot data} -body {
    set amplifier [case_text amplifier_ideal.spice {rout=200 rout=1m}]
    lassign [run_bench benches/cm_shift.sp $amplifier] status log
    list $status [file exists [file join $::scratch cm_shift$::deck_count cm_shift.dat]]
} -result {0 0}

# An OTA of gain 20 whose drive saturates as tanh bends the transfer from the
# source, so the crossings take several secant steps. The output common mode
# still depends on vd alone, so the known answers hold. Secant steps take 11
# operating points here, and the first chord alone 15. A drive that saturates
# at vd = 0.4 V never reaches the 1 Vpp points.
proc cm_shift_curved {limit replacements} {
    set amplifier [case_text amplifier_ideal.spice [concat [list rout=200 rout=1m a0=1000 a0=20 \
        "gdrive vss internal inp inn 1m" "bdrive vss internal i = 1m*$limit*tanh(v(inp, inn)/$limit)"] \
        $replacements]]
    run_bench benches/cm_shift.sp $amplifier
}

proc cm_shift_curved_check {shift linear} {
    set replacements [list shift=0 shift=$shift linear=0 linear=$linear square=0 square=0.04]
    lassign [figures [cm_shift_curved 40m $replacements] {shift_mv setpoint_mv operating_points}] \
        worst setpoint points
    set ends {}
    foreach sign {1 0 -1} {
        lappend ends [expr {abs($shift + $sign*0.5*$linear + abs($sign)*0.01)*1e3}]
    }
    list [near $worst [tcl::mathfunc::max {*}$ends] 5e-3] [near $setpoint [expr {$shift*1e3}] 5e-3] \
        [expr {$points <= 12}]
}

test cm-shift-curved {a bent transfer still gives the shift at both ends} -body {
    cm_shift_curved_check 0 0.01
} -result {1 1 1}

test cm-shift-curved-low-end {a bent transfer still gives the larger shift at the negative end} -body {
    cm_shift_curved_check 0 -0.01
} -result {1 1 1}

test cm-shift-curved-setpoint {a bent transfer keeps the shift at zero output} -body {
    cm_shift_curved_check -20e-3 0
} -result {1 1 1}

test cm-shift-saturated {an output that saturates below 0.5 V fails the deck} -body {
    lassign [cm_shift_curved 20m {}] status log
    list $status [figure $log shift_mv] [regexp {did not reach 0.5 V} $log]
} -result {1 {} 1}

# COMPARATOR
# The ramp is -6 mV + 0.1 mV (t - 9.21 us) and is decided at the falling
# edges, k + 0.5 us. An offset o first gives a high q at the least k with
# 0.1 (k - 8.71) > o + 6, and the deck reports the input there less 0.05 mV:
# k = 82 and 1.279 mV for o = 1.234 mV, k = 44 and -2.521 mV for -2.5 mV.
# The stand-in's q crosses mid-supply about 0.36 ns after the clock does:
# 0.5 ns ln 2 in its RC and 0.01 ns in the switches' hysteresis. An offset
# beyond the ramp's ends must also pass the 5 mV decisions before 9 us, so
# it is applied from 9 us.
proc comparator_check {offset} {
    set standins [case_text comparator_ideal.spice [list offset=0 offset=${offset}m]]
    figures [run_bench benches/comparator.sp $standins] {offset_mv delay_ns}
}

proc comparator_late {offset} {
    set standins [case_text comparator_ideal.spice [list offset=0 offset=${offset}m from=0 from=9u]]
    run_bench benches/comparator.sp $standins
}

test comparator-positive {a positive offset reads back on the ramp's grid} -body {
    lassign [comparator_check 1.234] offset delay
    list [near $offset 1.279 1e-6] [near $delay 0.36 0.03]
} -result {1 1}

test comparator-negative {a negative offset reads back with its sign} -body {
    lassign [comparator_check -2.5] offset delay
    list [near $offset -2.521 1e-6] [near $delay 0.36 0.03]
} -result {1 1}

test comparator-above-ramp {an offset above the ramp fails the deck} -body {
    lassign [comparator_late 7] status log
    list $status [figure $log offset_mv] [regexp {never rose} $log]
} -result {1 {} 1}

test comparator-below-ramp {an offset below the ramp fails the deck} -body {
    lassign [comparator_late -7] status log
    list $status [figure $log offset_mv] [regexp {below -6 mV} $log]
} -result {1 {} 1}

# SUPPLY
# The bias stand-in draws the 10 uA reference from vdd as well.
test supply-known {a fixed draw and an output offset read back} -body {
    lassign [figures [run_bench benches/supply.sp [string map {supply=0 supply=0.8m common=0 common=-7m} $channel]] \
        {idd_ma cm_error_mv}] idd common
    list [near $idd 0.810 1e-4] [near $common -7 1e-3]
} -result {1 1}

# The clock is high for 500 ns of every period, counting half of each edge.
proc supply_clocked_check {} {
    set clocked [string map {"* INPUTS" "* INPUTS\nbclocked vdd vss i = 1m*u(v(clk) - 0.9)"} $::channel]
    lassign [figures [run_bench benches/supply.sp $clocked] idd_ma] idd
    near $idd 0.510 2e-3
}

test supply-clocked {a draw while the clock is high averages to half} -body {
    supply_clocked_check
} -result 1

test supply-reversed {a current pushed into vdd fails the deck} -body {
    lassign [run_bench benches/supply.sp [string map {supply=0 supply=-1m} $channel]] status log
    list $status [figure $log idd_ma]
} -result {1 {}}

# START-UP
# The outputs follow vcm through a lag of time constant tau. At the end of
# the 1 us ramp of 0.9 V the error is 0.9 V (tau/1 us) (1 - exp(-1 us/tau)),
# and it then decays to 15 mV in tau ln(error/15 mV).
proc startup_lagged {tau} {
    string map [list "v(vcm) + {common}" "v(lag) + {common}" \
        "* OUTPUTS" "* OUTPUTS\nrlag vcm lag [expr {$tau/1e-12}]\nclag lag vss 1p"] $::channel
}

proc startup_expected {tau} {
    set error [expr {0.9*$tau/1e-6*(1 - exp(-1e-6/$tau))}]
    expr {$tau*log($error/15e-3)*1e6}
}

test startup-lag {a lag of 1 us settles in its computed time} -body {
    lassign [figures [run_bench benches/startup.sp [startup_lagged 1e-6]] settle_us] settle
    near $settle [startup_expected 1e-6] 0.01
} -result 1

test startup-short-lag {a lag of 0.5 us settles in its computed time} -body {
    lassign [figures [run_bench benches/startup.sp [startup_lagged 0.5e-6]] settle_us] settle
    near $settle [startup_expected 0.5e-6] 0.01
} -result 1

# The error falls through 15 mV at 2.85 us and again at 4.75 us, after a
# negative pulse, so the second crossing counts.
proc startup_pulses_check {} {
    set pulses [string map [list "v(vcm) + {common}" "v(vcm) + v(error) + {common}" \
        "* OUTPUTS" "* OUTPUTS\nverror error vss pwl(0 0.1 2u 0.1 3u 0 4u 0 4.5u -0.03 5u 0)"] $::channel]
    lassign [figures [run_bench benches/startup.sp $pulses] settle_us] settle
    near $settle 3.75 0.01
}

test startup-last-crossing {the last time the error falls through 15 mV counts} -body {
    startup_pulses_check
} -result 1

test startup-unsettled {a lag too slow to settle by 8 us fails the deck} -body {
    lassign [run_bench benches/startup.sp [startup_lagged 2e-6]] status log
    list $status [figure $log settle_us] [regexp {not settled} $log]
} -result {1 {} 1}

test startup-dead-outputs {outputs held at ground fail the deck} -body {
    set dead [string map {"v(vcm) + {common} + v(difference)/2" 0 "v(vcm) + {common} - v(difference)/2" 0} $channel]
    lassign [run_bench benches/startup.sp $dead] status log
    list $status [figure $log settle_us]
} -result {1 {}}

# MUTATED BENCHES
# Each slip is put into a copy of a bench, and the known-answer check above
# must then fail or the deck must stop.
proc caught {slip script} {
    set ::mutation $slip
    set failed [catch {uplevel #0 $script} result]
    set ::mutation {}
    expr {$failed || 0 in $result}
}

set slips {
    channel-tone-gain {"let gain = 2 * correlation" "let gain = correlation"}
        {channel_check benches/channel.sp 5.1 41 0.165}
    channel-half-unit {"waiting / gain + unit / 2" "waiting / gain - unit / 2"}
        {channel_check benches/channel.sp 5.1 41 0.165}
    channel-nearest {"+ 62.5) / 2 + 0.5)" "+ 62.5) / 2)"}
        {channel_check benches/channel.sp 5.1 41 0.165}
    channel-residual-sign {"abs(after / gain)" "(after / gain)"}
        {channel_check benches/channel.sp 5.1 41 0.165}
    trim-range-gain {"/ 10m" "/ 5m"} trim_range_check
    trim-range-worst {"if negative_mv < range_mv" "if negative_mv > range_mv"} trim_range_check
    closed-loop-corner {"low_source/sqrt(2)" "low_source/2"} {closed_loop_check {}}
    closed-loop-nominal {"abs(low_pins/gain - 1)" "abs(low_pins/10 - 1)"} {closed_loop_check {} nominal 20 rf 20e3}
    closed-loop-error-db {"20*log10(low_pins/gain)" "20*log10(gain/low_pins)"} {closed_loop_check {} nominal 5 rf 5e3}
    amplifier-pin-g0 {"gain > 15 ? vdd : 0" "gain > 25 ? vdd : 0"} {closed_loop_check {} nominal 20 rf 20e3}
    cm-shift-low-end {"abs(shift_low)" "abs(shift_high)"} {cm_shift_check 0 -0.01 0.04}
    cm-shift-tolerance {"let tolerance = 10u" "let tolerance = 10m"} {cm_shift_curved_check 0 0.01}
    cm-shift-secant {"let slope = secant" "let slope = chord"} {cm_shift_curved_check 0 0.01}
    startup-first-crossing {"fall=last" "fall=1"} startup_pulses_check
    supply-window {"from=6u to=10u" "from=6.3u to=10u"} supply_clocked_check
    channel-sentinel {"let after = unmeasured" "let after = 0"} channel_offset_unmeasured
    channel-window-end {"or tafter_stop > tend" ""} channel_window_outside
    dm-loop-current {"let ti = -ix2/(1 + ix2)" "let ti = ix2/(1 + ix2)"}
        {loop_check benches/dm_loop.sp [case_text loop_two_pole.spice] [loop_expected ota_loop_gain {*}[numbers $ota_dm]]}
    cm-loop-voltage {"let tv = -(1 + vx1)/vx1" "let tv = -(1 - vx1)/vx1"}
        {loop_check benches/cm_loop.sp [case_text loop_two_pole.spice] [loop_expected ota_loop_gain {*}[numbers $ota_cm]]}
    dac-ref-margin {"let pm_deg = 180 + crossing_phase" "let pm_deg = 90 + crossing_phase"}
        {loop_check benches/dac_ref.sp [case_text dac_ref_two_pole.spice] [loop_expected dac_ref_loop_gain {*}[numbers $reference]]}
    hd3-harmonic {"let third = fourier11[1][3]" "let third = fourier11[1][2]"} {hd3_check {c2=0 c2=40} 40}
}
foreach {name slip script} $slips {
    test mutated-$name "a slip in the bench ($name) is caught" -body {
        caught $slip $script
    } -result 1
}

# FAULTS FOUND IN THE BENCHES
# Both cases failed on the first version of their bench.

# With the differential drive removed the input still reaches the outputs
# through the feedback resistors and rout, at a gain of about 0.02.
test closed-loop-resistive-path {a dead OTA with only the resistive path fails the deck} -body {
    set dead [case_text amplifier_ideal.spice {"+ v(internal)/2" "" "- v(internal)/2" ""}]
    lassign [run_bench benches/closed_loop.sp $dead] status log
    list $status [figure $log bw_mhz]
} -result {1 {}}

# A lag of 1 ns keeps the error near 0.9 mV throughout the ramp.
test startup-never-outside {an output that stays inside the window reads 0} -body {
    lassign [run_bench benches/startup.sp [startup_lagged 1e-9]] status log
    list $status [figure $log settle_us]
} -result {0 0}


# HEADROOM
# The replicas read VDSAT from the kit's model, so the known answer is the
# change of the figure with the top device's VDS: 50 mV more drain on the
# lower side gives exactly 50 mV more headroom while that side stays lower.
proc headroom {replacements} {
    set standin [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [case_text headroom_standin.spice $replacements]]
    figures [run_bench benches/headroom_op.sp $standin] {head_mv dcm_v tail_v}
}

test headroom-step {the headroom follows the drain voltage one for one} -body {
    lassign [headroom {sourcea=0.8 sourcea=0.85 dcm=1.2 dcm=1.0}] low
    lassign [headroom {sourcea=0.8 sourcea=0.85 dcm=1.2 dcm=1.05}] high
    near [expr {$high - $low}] 50 0.5
} -result 1

test headroom-worst-either-side {the lower of the two sides is reported, whichever it is} -body {
    lassign [headroom {sourcea=0.8 sourcea=0.9}] side_a
    lassign [headroom {sourceb=0.8 sourceb=0.9}] side_b
    lassign [headroom {}] both
    list [near $side_a $side_b 0.5] [expr {$side_a < $both - 10}]
} -result {1 1}

test headroom-nodes {the diode and tail voltages are the lower of the two peaks} -body {
    lassign [headroom {dcm=1.2 dcm=1.1 tailv=0.4 tailv=0.3}] - diode tail
    list [near $diode 1.1 1e-6] [near $tail 0.3 1e-6]
} -result {1 1}

# ngspice leaves the missing node floating and stops with an error, which
# voids the run in sign-off whatever was printed before it.
test headroom-missing-node {a core without the top source node fails the deck} -body {
    lassign [run_bench benches/headroom_op.sp [string map [list {$PDK_ROOT} $::env(PDK_ROOT) "vb1 b1 vss {sourceb}" ""] [case_text headroom_standin.spice]]] status log
    set status
} -result 1

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
