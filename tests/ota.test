package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ota-[pid]]
file mkdir $scratch
set deck_count 0

# HELPERS
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs benches/ota.sp with the stand-ins in place of the kit and the cell.
proc run_ota {standins {replacements {}}} {
    set folder [file join $::scratch run[incr ::deck_count]]
    file mkdir $folder
    set body [split [string map $replacements [read_text [file join $::root benches ota.sp]]] "\n"]
    set handle [open [file join $folder run.sp] w]
    puts $handle [lindex $body 0]
    puts $handle ".param vdd=1.8"
    puts $handle $standins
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
    foreach {- found} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log] {
        if {[string is double -strict $found]} {set value $found}
    }
    return $value
}

# |A| f at 1 MHz of a0/(1 + jf/pole) (1 + jf/zero)/(1 + jf/flat) Z/(Z + rout),
# where Z is 10 kOhm, Rf + Rin = 11 kOhm and 1 pF in parallel.
proc expected_gbw {a0 pole rout {zero 1e14} {flat 1e15}} {
    set f 1e6
    set w [expr {2*acos(-1)*$f}]
    set g [expr {1/10e3 + 1/11e3}]
    set b [expr {$w*1e-12}]
    set divider [expr {1/hypot(1 + $rout*$g, $rout*$b)}]
    set boost [expr {hypot(1, $f/$zero)/hypot(1, $f/$flat)}]
    set magnitude [expr {$a0/hypot(1, $f/$pole)*$boost*$divider}]
    return [expr {$magnitude*$f/1e6}]
}

proc within {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value/$expected - 1) < $tolerance}
}

set single_pole [read_text [file join $root tests cases ota_single_pole.spice]]

# KNOWN ANSWERS
test ota-known {a single pole at 50 kHz gives its computed gain-bandwidth} -body {
    lassign [run_ota $single_pole] status log
    list $status [within [figure $log gbw_mhz] [expected_gbw 1000 50e3 200] 0.01]
} -result {0 1}

test ota-double-pole {a pole twice as high doubles the gain-bandwidth} -body {
    lassign [run_ota [string map {pole=50k pole=100k} $single_pole]] status log
    set value [figure $log gbw_mhz]
    list $status [within $value [expected_gbw 1000 100e3 200] 0.01] [within $value 100 0.05]
} -result {0 1 1}

test ota-output-resistance {a larger output resistance lowers the figure by its divider} -body {
    lassign [run_ota [string map {rout=200 rout=2k} $single_pole]] status log
    list $status [within [figure $log gbw_mhz] [expected_gbw 1000 50e3 2e3] 0.01]
} -result {0 1}

# A zero at 40 MHz and a pole at 400 MHz hold the gain level at about 1.2 past
# the slope, so the unity crossing lies near 500 MHz, ten times the
# gain-bandwidth, while |A| f at 1 MHz still reads 50 MHz.
test ota-flat-part {a level part past the slope moves the crossing, not the figure} -body {
    lassign [run_ota [string map {zero=1e14 zero=40meg flat=1e15 flat=400meg} $single_pole]] status log
    set value [figure $log gbw_mhz]
    set crossing [figure $log ugf_mhz]
    list $status [within $value [expected_gbw 1000 50e3 200 40e6 400e6] 0.02] \
        [expr {$crossing > 5*$value}]
} -result {0 1 1}

# FAILURES
test ota-off-slope {a dominant pole near 1 MHz fails the deck} -body {
    lassign [run_ota [string map {pole=50k pole=1meg} $single_pole]] status log
    list $status [figure $log gbw_mhz] [regexp {not on the one-pole slope} $log]
} -result {1 {} 1}

test ota-dead {an amplifier with a gain below 10 fails the deck} -body {
    lassign [run_ota [string map {a0=1000 a0=3} $single_pole]] status log
    list $status [figure $log gbw_mhz] [regexp {not a positive gain} $log]
} -result {1 {} 1}

test ota-inverted {an amplifier of the wrong sign fails the deck} -body {
    lassign [run_ota [string map {"gdrive vss internal inp inn" "gdrive internal vss inp inn"} $single_pole]] status log
    list $status [figure $log gbw_mhz] [regexp {not a positive gain} $log]
} -result {1 {} 1}

test ota-missing-cell {a deck without the cell fails} -body {
    lassign [run_ota [string map {".subckt ota_core" ".subckt other_core" ".ends ota_core" ".ends other_core"} $single_pole]] status log
    list [expr {$status != 0}] [figure $log gbw_mhz]
} -result {1 {}}

test ota-garbled-cell {a garbled value in the cell fails} -body {
    lassign [run_ota [string map {"a0=1000" "a0=1k0x"} $single_pole]] status log
    list [expr {$status != 0}] [figure $log gbw_mhz]
} -result {1 {}}

test ota-short-sweep {a sweep that ends below 2 MHz fails the deck} -body {
    lassign [run_ota $single_pole {"ac dec 40 10k 10g" "ac dec 40 10k 1meg"}] status log
    list $status [figure $log gbw_mhz] [regexp {not measured} $log]
} -result {1 {} 1}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}
cleanupTests
