#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# The amplifier bench includes its fragment from the project's root.
set env(ROOT) $root

# The bench deck with the corner's models and cells after its title line,
# as signoff runs a deck.
proc deck {source target} {
    global env
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $target w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
}

proc simulate {name} {
    global root folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    deck [file join $root benches $name.sp] $deck
    set failed [catch {exec ngspice -b $deck < /dev/null > $log 2>@1}]
    if {[catch {open $log} handle]} {
        puts stderr "model: ngspice left no log for $name"
        exit 1
    }
    set text [read $handle]
    close $handle
    if {$failed || [fit::log_failed $text]} {
        puts stderr "model: ngspice failed on $name, see $log"
        exit 1
    }
    return $text
}

# BLOCKS AND TRANSISTORS
cd $folder
set blocks [fit::figures [simulate model_blocks]]
set transistors [fit::figures [simulate closed_loop]]

# FIT
if {[catch {
    set rows [fit::read_columns [file join $folder forward.dat] 3]
    fit::require $blocks {rin_ohm rf_ohm}
    set forward [fit::forward_path $rows [dict get $blocks rin_ohm] [dict get $blocks rf_ohm] 50.0]
    set parameters [fit::parameters $blocks $forward]
    fit::require $transistors bw_mhz
} message]} {
    puts stderr "model: $message"
    exit 1
}
set handle [open [file join $folder fit_parameters.sv] w]
puts -nonewline $handle [fit::defparams $parameters model_bw_tb.dut]
close $handle
set handle [open [file join $folder fit_parameters.txt] w]
dict for {name value} $parameters {
    puts $handle [format "%s %.7g" $name $value]
}
close $handle

# A user's include file for this corner, which model/corners.tcl collects.
set corner $env(SIGNOFF_CORNER)
if {[catch {fit::parameter_file $parameters $corner} text]} {
    puts stderr "model: $text"
    exit 1
}
set handle [open [file join $folder tapvane_rnm_$corner.svh] w]
puts -nonewline $handle $text
close $handle

# MODEL IN ICARUS
set image [file join $folder model_bw_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root benches model_bw_tb.sv] \
        [file join $root design tapvane_rnm.sv] \
        [file join $folder fit_parameters.sv] 2>@1} log]} {
    puts stderr $log
    exit 1
}
if {[catch {exec vvp -n $image} output]} {
    puts stderr "model: the bandwidth testbench failed\n$output"
    exit 1
}
set measured [fit::figures $output]
if {![dict exists $measured cl_bw_hz]} {
    puts stderr "model: the bandwidth testbench printed no bandwidth\n$output"
    exit 1
}

# FIGURES
set model_mhz [expr {[dict get $measured cl_bw_hz] / 1e6}]
set transistor_mhz [dict get $transistors bw_mhz]
puts [format "cl_bw_mhz = %.5g" $model_mhz]
puts [format "transistor_bw_mhz = %.5g" $transistor_mhz]
puts [format "bw_err_pct = %.4g" [expr {abs($model_mhz / $transistor_mhz - 1) * 100}]]
puts [format "model_dc_gain = %.5g" [dict get $measured dc_gain]]
puts [format "fit_a0 = %.5g" [dict get $parameters A0]]
puts [format "fit_fu_mhz = %.5g" [expr {[dict get $parameters FU_HZ] / 1e6}]]
puts [format "fit_fp2_mhz = %.5g" [expr {[dict get $parameters FP2_HZ] / 1e6}]]
puts [format "fit_fz_mhz = %.5g" [expr {[dict get $parameters FZ_HZ] / 1e6}]]
