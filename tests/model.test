package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
set scratch [file join $root build run-model-test-[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

proc near {value expected share} {
    expr {abs($value / $expected - 1) <= $share}
}

# Rows of the forward path as the block deck writes them: the output over
# the drive, which carries Rf/(Rin + Rs + Rf) of the Thevenin gain.
proc forward_rows {a0 f1 fp2 fz rin rf} {
    set scale [expr {$rf / ($rin + 50.0 + $rf)}]
    set rows {}
    for {set index 0} {$index <= 290} {incr index} {
        set frequency [expr {100.0 * 10 ** ($index / 40.0)}]
        # numerator 1 + j f/fz, denominator (1 + j f/f1)(1 + j f/fp2)
        set nr 1.0
        set ni [expr {$frequency / $fz}]
        set dr [expr {1.0 - $frequency ** 2 / ($f1 * $fp2)}]
        set di [expr {$frequency / $f1 + $frequency / $fp2}]
        set magnitude [expr {$dr ** 2 + $di ** 2}]
        set real [expr {$scale * $a0 * ($nr * $dr + $ni * $di) / $magnitude}]
        set imaginary [expr {$scale * $a0 * ($ni * $dr - $nr * $di) / $magnitude}]
        lappend rows [list $frequency $real $imaginary]
    }
    return $rows
}

proc write_rows {name rows} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "frequency forward_real forward_imag"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Closed-loop -3 dB bandwidth of (1 - beta) A/(1 + beta A) with
# A = wu/(s (1 + s/w2)), a second-order low pass of w0^2 = beta wu w2 and
# 1/Q^2 = w2/(beta wu).
proc two_pole_bandwidth {beta fu fp2} {
    set f0 [expr {sqrt($beta * $fu * $fp2)}]
    set shape [expr {1.0 - $fp2 / (2.0 * $beta * $fu)}]
    return [expr {$f0 * sqrt($shape + sqrt($shape ** 2 + 1.0))}]
}

# Bandwidth that the model's own testbench measures in Icarus.
proc model_bandwidth {name parameters} {
    global root scratch
    set defparams [file join $scratch $name.sv]
    set handle [open $defparams w]
    puts $handle [fit::defparams $parameters model_bw_tb.dut]
    close $handle
    set image [file join $scratch $name.vvp]
    exec iverilog -g2012 -o $image [file join $root benches model_bw_tb.sv] \
        [file join $root design tapvane_rnm.sv] $defparams 2>@1
    set figures [fit::figures [exec vvp -n $image]]
    return [dict get $figures cl_bw_hz]
}

set loop {R_IN 950.0 R_F 10000.0 A0 1e6 FZ_HZ 1e30 K3 0.0 VOS 0.0 VTRIP 0.0}

# FORWARD PATH FIT
test fit-known {a two-pole path with a right half-plane zero comes back} -body {
    set path [write_rows known.dat [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0]]
    set forward [fit::forward_path [fit::read_columns $path 3] 1000.0 10000.0 50.0]
    list [near [dict get $forward a0] 2500.0 1e-3] [near [dict get $forward fu_hz] 7.5e7 0.01] \
        [near [dict get $forward fp2_hz] 2.8e7 0.01] [near [dict get $forward fz_hz] -5.8e7 0.01]
} -result {1 1 1 1}

test fit-other-pole {a second pole at half the frequency and a left-half-plane zero} -body {
    set rows [forward_rows 2500.0 3e4 1.4e7 1.2e8 1000.0 10000.0]
    set forward [fit::forward_path $rows 1000.0 10000.0 50.0]
    list [near [dict get $forward fp2_hz] 1.4e7 0.01] [near [dict get $forward fz_hz] 1.2e8 0.02]
} -result {1 1}

test fit-no-zero {a path without a zero gives no zero} -body {
    set forward [fit::forward_path [forward_rows 2500.0 3e4 2.8e7 1e30 1000.0 10000.0] 1000.0 10000.0 50.0]
    expr {[dict get $forward fz_hz] > 1e20}
} -result 1

test fit-inverted {an inverting path is refused} -body {
    set rows {}
    foreach row [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0] {
        lassign $row frequency real imaginary
        lappend rows [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    fit::forward_path $rows 1000.0 10000.0 50.0
} -returnCodes error -match glob -result {*not a positive gain*}

test fit-flat {a path that never falls is refused} -body {
    set rows {}
    foreach row [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0] {
        lappend rows [list [lindex $row 0] 2000.0 0.0]
    }
    fit::forward_path $rows 1000.0 10000.0 50.0
} -returnCodes error -match glob -result {*never falls*}

# TABLE
test columns-missing {a missing file fails} -body {
    fit::read_columns [file join $scratch none.dat] 3
} -returnCodes error -match glob -result {*no file*}

test columns-garbled {a value that is no number fails} -body {
    set rows [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0]
    lset rows 5 1 nan?
    fit::read_columns [write_rows garbled.dat $rows] 3
} -returnCodes error -match glob -result {*not a number*}

test columns-short {a line with a column missing fails} -body {
    set rows [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0]
    lset rows 7 [lrange [lindex $rows 7] 0 1]
    fit::read_columns [write_rows short.dat $rows] 3
} -returnCodes error -match glob -result {*2 columns*}

test columns-few {a table of a few rows fails} -body {
    fit::read_columns [write_rows few.dat [lrange [forward_rows 2500.0 3e4 2.8e7 -5.8e7 1000.0 10000.0] 0 4]] 3
} -returnCodes error -match glob -result {*only 5 rows*}

# PARAMETERS
set figures {
    rin_ohm 1000 rf_ohm 10000 unit_a 2.5e-7 half_unit_a 1.25e-7 idd_bank_a 1e-5
    idd_amplifier_a 1e-3 idd_trim_a 6e-5 idd_preamp_a 2e-5 comparator_trip_v 1e-4
    offset_v -2e-4 setpoint_v -1e-3 shift_v 3e-4 swing_v 1.7 gain_linear 10.0
    gain_third_per_v2 -0.2
}

test parameters-compression {K3 is -g3 (1 + A0 beta)/g1^3} -body {
    set forward {a0 2100.0 fu_hz 7e7 fp2_hz 2.8e7 fz_hz -5.8e7}
    set parameters [fit::parameters $figures $forward]
    set loop_gain [expr {1.0 + 2100.0 * 1050.0 / 11050.0}]
    list [near [dict get $parameters K3] [expr {0.2 * $loop_gain / 1000.0}] 1e-6] \
        [dict get $parameters VTRIP] [dict get $parameters VOS]
} -result {1 1e-4 -2e-4}

test parameters-missing {a figure missing from the block run fails} -body {
    fit::parameters [dict remove $figures unit_a] {a0 2100.0 fu_hz 7e7 fp2_hz 2.8e7 fz_hz -5.8e7}
} -returnCodes error -match glob -result {*no unit_a*}

test figures-last {the last value of a name counts and words are skipped} -body {
    fit::figures "a = 1\nb = word\na = 2.5\n"
} -result {a 2.5}

# FAILED RUN
test log-clean {a log of notes and figures passes} -body {
    fit::log_failed "Note: Starting dynamic gmin stepping\nrin_ohm = 999.8\n"
} -result 0

test log-aborted {an operating point that did not converge fails} -body {
    fit::log_failed "doAnalyses: iteration limit reached\nop simulation(s) aborted\nrin_ohm = 999.8\n"
} -result 1

test log-error {an error line fails} -body {
    list [fit::log_failed "Error: no such vector v(x)\n"] [fit::log_failed "error: a block has no current\n"]
} -result {1 1}

# MODEL IN ICARUS
test model-one-pole {a one-pole loop closes at f1 (1 + A0 beta)} -body {
    set parameters [dict merge $loop {A0 1000.0 FU_HZ 1e8 FP2_HZ 1e13}]
    set expected [expr {1e8 / 1000.0 * (1.0 + 1000.0 / 11.0)}]
    set measured [model_bandwidth one_pole $parameters]
    near $measured $expected 0.01
} -result 1

test model-two-pole {a two-pole loop has the bandwidth of its second-order low pass} -body {
    set parameters [dict merge $loop {FU_HZ 1e8 FP2_HZ 2e7}]
    set expected [two_pole_bandwidth [expr {1.0 / 11.0}] 1e8 2e7]
    set measured [model_bandwidth two_pole $parameters]
    list [near $measured $expected 0.01] [expr {$measured > 1e7}]
} -result {1 1}

test model-swapped {the poles swapped give another bandwidth} -body {
    set parameters [dict merge $loop {FU_HZ 2e7 FP2_HZ 1e8}]
    set expected [two_pole_bandwidth [expr {1.0 / 11.0}] 2e7 1e8]
    set measured [model_bandwidth swapped $parameters]
    list [near $measured $expected 0.01] [expr {$measured < 3e6}]
} -result {1 1}

# INCLUDE FILES
# A testbench that includes the files and prints every parameter of one
# instance a corner, as "corner NAME = value".
proc include_values {name files} {
    global root scratch
    set lines {}
    foreach {corner path} $files {
        lappend lines "`include \"$path\""
    }
    lappend lines "module include_tb;"
    set prints {}
    foreach {corner path} $files {
        set names [dict keys [fit::read_parameter_file [fit_text $path] $corner]]
        lappend lines "    real inp_$corner = 0.9, inn_$corner = 0.9, vcm_$corner = 0.9;" \
            "    real outp_$corner, outn_$corner, idd_$corner;" \
            "    logic q_$corner;" \
            "    tapvane_rnm #(`TAPVANE_RNM_[string toupper $corner], .STEP_NS(1.0)) channel_$corner (" \
            "        .inp(inp_$corner), .inn(inn_$corner), .vcm(vcm_$corner), .outp(outp_$corner)," \
            "        .outn(outn_$corner), .idd(idd_$corner), .clk(1'b0), .code(6'd32), .half(1'b1)," \
            "        .en(1'b0), .q(q_$corner));"
        foreach parameter [concat $names STEP_NS] {
            lappend prints "        \$display(\"$corner $parameter = %.9g\", channel_$corner.$parameter);"
        }
    }
    lappend lines "    initial begin" {*}$prints "        \$finish;" "    end" "endmodule"
    set bench [file join $scratch $name.sv]
    set handle [open $bench w]
    puts $handle [join $lines \n]
    close $handle
    set image [file join $scratch $name.vvp]
    exec iverilog -g2012 -o $image $bench [file join $root design tapvane_rnm.sv] 2>@1
    set values {}
    foreach {- corner parameter value} [regexp -all -inline -line {^(\w+) (\w+) = (\S+)$} [exec vvp -n $image]] {
        dict set values $corner $parameter $value
    }
    return $values
}

proc fit_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc include_file {corner parameters} {
    set path [file join $::scratch tapvane_rnm_$corner.svh]
    set handle [open $path w]
    puts -nonewline $handle [fit::parameter_file $parameters $corner]
    close $handle
    return $path
}

proc same_values {printed expected} {
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $printed $name] || abs([dict get $printed $name] - $value) > 1e-6 * abs($value)} {
            lappend wrong $name
        }
    }
    return $wrong
}

set forward {a0 2100.0 fu_hz 7e7 fp2_hz 2.8e7 fz_hz -5.8e7}

test include-known {a generated file gives the instance the fitted values} -body {
    set parameters [fit::parameters $figures $forward]
    set printed [dict get [include_values known [list ss_hot [include_file ss_hot $parameters]]] ss_hot]
    list [same_values $printed $parameters] [dict get $printed IU] [dict get $printed VOS] \
        [dict get $printed FZ_HZ] [dict get $printed STEP_NS]
} -result {{} 2.5e-07 -0.0002 -58000000 1}

test include-two-corners {two corners' files in one testbench keep their own values} -body {
    set slow [fit::parameters [dict replace $figures rin_ohm 1150 unit_a 2.2e-7] $forward]
    set fast [fit::parameters [dict replace $figures rin_ohm 870 unit_a 2.9e-7] $forward]
    set values [include_values two [list ss_hot [include_file ss_hot $slow] ff_cold [include_file ff_cold $fast]]]
    list [same_values [dict get $values ss_hot] $slow] [same_values [dict get $values ff_cold] $fast] \
        [dict get $values ss_hot R_IN] [dict get $values ff_cold R_IN]
} -result {{} {} 1150 870}

test include-garbled {a fitted value that is no number fails} -body {
    fit::parameter_file [dict replace [fit::parameters $figures $forward] IU nan?] tt
} -returnCodes error -match glob -result {*cannot write IU = nan?*}

test include-corner-name {a corner that cannot name a macro fails} -body {
    fit::parameter_file [fit::parameters $figures $forward] ss-hot
} -returnCodes error -match glob -result {*no macro can be named*}

test include-read-garbled {a file with a broken override fails to read back} -body {
    set text [fit::parameter_file [fit::parameters $figures $forward] tt]
    fit::read_parameter_file [string map {".IU(2.5e-07)" ".IU(2.5e-07"} $text] tt
} -returnCodes error -match glob -result {*cannot read the line:     .IU(2.5e-07, \\}

test include-read-corner {a file of another corner fails to read back} -body {
    fit::read_parameter_file [fit::parameter_file [fit::parameters $figures $forward] tt] ff_hot
} -returnCodes error -match glob -result {*not that of the model bench at ff_hot}

# COLLECTED FILES
source [file join $root model corners.tcl]

# A run folder with one include file a corner and the given core netlist.
proc model_run {name netlist {skip {}}} {
    global scratch figures forward
    set run [file join $scratch $name]
    file mkdir [file join $run netlists]
    set handle [open [file join $run netlists $netlist] w]
    puts $handle "* ota_core, extracted by Magic"
    close $handle
    foreach corner $corners::corners {
        if {$corner eq $skip} continue
        set folder [file join $run spec model $corner]
        file mkdir $folder
        set handle [open [file join $folder tapvane_rnm_$corner.svh] w]
        puts -nonewline $handle [fit::parameter_file [fit::parameters $figures $forward] $corner]
        close $handle
    }
    return $run
}

test collect-known {every corner is collected with the run named on its second line} -body {
    set files [corners::collect [model_run whole ota_core.spice] "signoff run x"]
    set second [lindex [split [dict get $files ss_cold] \n] 1]
    list [dict keys $files] $second [dict get [fit::read_parameter_file [dict get $files ss_cold] ss_cold] IU]
} -result {{tt ss_cold ss_hot ff_cold ff_hot} {// Collected by model/corners.tcl from signoff run x (extracted ota_core, other leaves schematic).} 2.5e-07}

test collect-missing {a run without one corner's file fails} -body {
    corners::collect [model_run short ota_core.spice ff_hot] "signoff run x"
} -returnCodes error -match glob -result {*no include file for ff_hot*}

test collect-garbled {a garbled file in the run fails} -body {
    set run [model_run garbled ota_core.spice]
    set path [file join $run spec model ss_hot tapvane_rnm_ss_hot.svh]
    set text [fit_text $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {".R_IN(1000)" ".R_IN(one)"} $text]
    close $handle
    corners::collect $run "signoff run x"
} -returnCodes error -match glob -result {*tapvane_rnm_ss_hot.svh: fit: cannot read the line:     .R_IN(one)*}

test collect-no-core {a run without a netlist of ota_core fails} -body {
    corners::collect [model_run nocore feedback.schematic.spice] "signoff run x"
} -returnCodes error -match glob -result {*holds no netlist of ota_core}

test committed-files {the committed corner files compile together and give their own values} -body {
    set files {}
    foreach corner $corners::corners {
        lappend files $corner [file join $root model tapvane_rnm_$corner.svh]
    }
    set values [include_values committed $files]
    set wrong {}
    foreach {corner path} $files {
        lappend wrong {*}[same_values [dict get $values $corner] [fit::read_parameter_file [fit_text $path] $corner]]
    }
    list [dict size $values] $wrong
} -result {5 {}}

file delete -force $scratch
cleanupTests
