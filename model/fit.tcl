namespace eval fit {
    variable pi [expr {acos(-1)}]

    # Figures of the block deck that the model needs, in its units.
    # A number as the include file writes it, with no nan or inf.
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    variable needed {
        rin_ohm rf_ohm unit_a half_unit_a idd_bank_a idd_amplifier_a idd_trim_a
        idd_preamp_a comparator_trip_v offset_v setpoint_v shift_v swing_v
        gain_linear gain_third_per_v2
    }
}

# FIGURES
# Every "name = number" line of a log, the last one winning.
proc fit::figures {text} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc fit::require {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "fit: the block simulation printed no $name"
        }
    }
}

# FAILED RUN
# ngspice goes on after an analysis that did not converge, and the vectors
# then still belong to the analysis before, so such a log is refused.
proc fit::log_failed {text} {
    regexp -line -nocase {^\s*(error\b|error:)|simulation\(s\) aborted|doAnalyses:|Timestep too small} $text
}

# TABLE
# Columns of numbers under a header line, as ngspice's wrdata writes them.
proc fit::read_columns {path columns} {
    if {![file exists $path]} {
        error "fit: no file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "fit: $path has a line of [llength $row] columns, not $columns: $line"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "fit: $path has a value that is not a number: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 20} {
        error "fit: $path has only [llength $rows] rows"
    }
    return $rows
}

# FORWARD PATH
# rows: frequency, real and imaginary part of the differential output over
# the drive, with the summing nodes driven through Rin + Rs and Rf. Dividing
# by Rf/(Rin + Rs + Rf) leaves the gain from their Thevenin voltage,
#   A(s) = A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)).
# A0 is read at the lowest frequency and w1 where |A| falls 3 dB. With
# G = A (1 + s/w1)/A0, the equation G (1 + s a) = 1 + s b is linear in
# a = 1/w2 and b = 1/wz, and is solved by least squares over the band around
# the loop's crossing, from beta fu/3 to 4 beta fu.
proc fit::forward_path {rows rin rf rsource} {
    variable pi
    set input [expr {$rin + $rsource}]
    set beta [expr {$input / ($input + $rf)}]
    set scale [expr {1.0 - $beta}]

    lassign [lindex $rows 0] frequency real imaginary
    set a0 [expr {hypot($real, $imaginary) / $scale}]
    if {$real <= 0 || abs(atan2($imaginary, $real)) > 5 * $pi / 180} {
        error "fit: the forward path at [format %g $frequency] Hz is not a positive gain"
    }

    # first pole
    set target [expr {$a0 / sqrt(2.0)}]
    set f1 ""
    set previous ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary) / $scale}]
        if {$magnitude < $target && $previous ne ""} {
            lassign $previous low_frequency low_magnitude
            set share [expr {log($target / $low_magnitude) / log($magnitude / $low_magnitude)}]
            set f1 [expr {$low_frequency * ($frequency / $low_frequency) ** $share}]
            break
        }
        set previous [list $frequency $magnitude]
    }
    if {$f1 eq ""} {
        error "fit: the forward path never falls 3 dB"
    }
    set fu [expr {$a0 * $f1}]

    # second pole and zero
    set low [expr {$beta * $fu / 3.0}]
    set high [expr {4.0 * $beta * $fu}]
    set saa 0.0
    set sab 0.0
    set count 0
    set ta 0.0
    set tb 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set w [expr {2 * $pi * $frequency}]
        set x [expr {$frequency / $f1}]
        set gr [expr {($real - $imaginary * $x) / $scale / $a0}]
        set gi [expr {($imaginary + $real * $x) / $scale / $a0}]
        # R = (1 - G)/(j w), and G a - b = R
        set rr [expr {-$gi / $w}]
        set ri [expr {-(1.0 - $gr) / $w}]
        set saa [expr {$saa + $gr * $gr + $gi * $gi}]
        set sab [expr {$sab - $gr}]
        set ta [expr {$ta + $gr * $rr + $gi * $ri}]
        set tb [expr {$tb - $rr}]
        incr count
    }
    if {$count < 4} {
        error "fit: only $count points between [format %g $low] and [format %g $high] Hz"
    }
    set determinant [expr {$saa * $count - $sab * $sab}]
    if {abs($determinant) < 1e-12 * $saa * $count} {
        error "fit: the second pole and the zero cannot be told apart"
    }
    set a [expr {($ta * $count - $sab * $tb) / $determinant}]
    set b [expr {($saa * $tb - $sab * $ta) / $determinant}]
    if {$a <= 0} {
        error "fit: no second pole in the forward path"
    }
    set fp2 [expr {1.0 / (2 * $pi * $a)}]
    # A zero beyond a hundred times the second pole is left out.
    set fz [expr {abs($b) * 2 * $pi * $fp2 < 1e-2 ? 1e30 : 1.0 / (2 * $pi * $b)}]

    return [dict create a0 $a0 fu_hz $fu fp2_hz $fp2 fz_hz $fz]
}

# PARAMETERS
# The model's parameters, by their names in tapvane_rnm.
# The closed loop's gain g1 + g3 x^2 at DC comes from an output stage
# y - K3 y^3 inside a loop of gain T0 = A0 beta, so K3 = -g3 (1 + T0)/g1^3.
proc fit::parameters {figures forward} {
    variable needed
    require $figures $needed
    dict with figures {}
    set input [expr {$rin_ohm + 50.0}]
    set loop [expr {[dict get $forward a0] * $input / ($input + $rf_ohm)}]
    set compression [expr {-$gain_third_per_v2 * (1.0 + $loop) / $gain_linear ** 3}]
    return [dict create \
        R_IN          $rin_ohm \
        R_F           $rf_ohm \
        A0            [dict get $forward a0] \
        FU_HZ         [dict get $forward fu_hz] \
        FP2_HZ        [dict get $forward fp2_hz] \
        FZ_HZ         [dict get $forward fz_hz] \
        VOD_MAX       $swing_v \
        K3            $compression \
        VOS           $offset_v \
        VOCM_SETPOINT $setpoint_v \
        VOCM_SHIFT    $shift_v \
        IU            $unit_a \
        IHALF         $half_unit_a \
        VTRIP         $comparator_trip_v \
        IDD_BANK      $idd_bank_a \
        IDD_AMPLIFIER $idd_amplifier_a \
        IDD_TRIM      $idd_trim_a \
        IDD_PREAMP    $idd_preamp_a]
}

# A module of defparams that sets the instance's parameters.
proc fit::defparams {parameters instance} {
    set text "// Generated by model/fit.tcl from the block simulations.\n"
    append text "module fit_parameters;\n"
    foreach name [lsort [dict keys $parameters]] {
        append text [format "    defparam %s.%s = %.7g;\n" $instance $name [dict get $parameters $name]]
    }
    append text "endmodule\n"
    return $text
}

# INCLUDE FILE
# One corner's parameters as a macro of named overrides, used as
# tapvane_rnm #(`TAPVANE_RNM_SS_HOT) channel (...). The guard lets a chip
# testbench include every corner's file.
proc fit::parameter_file {parameters corner} {
    variable number
    if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
        error "fit: no macro can be named after the corner '$corner'"
    }
    if {[dict size $parameters] == 0} {
        error "fit: no parameters for $corner"
    }
    set macro TAPVANE_RNM_[string toupper $corner]
    set overrides {}
    foreach name [lsort [dict keys $parameters]] {
        set value [dict get $parameters $name]
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name] || ![regexp "^$number\$" $value]} {
            error "fit: cannot write $name = $value"
        }
        lappend overrides [format "    .%s(%.7g)" $name $value]
    }
    set text "// Generated by model/fit.tcl in the model bench at $corner; do not edit.\n"
    append text "`ifndef $macro\n"
    append text "`define $macro \\\n"
    append text [join $overrides ", \\\n"] "\n"
    append text "`endif\n"
    return $text
}

# The parameters of an include file, read back to check it.
proc fit::read_parameter_file {text corner} {
    variable number
    set lines [split [string trimright $text \n] \n]
    set macro TAPVANE_RNM_[string toupper $corner]
    if {![string match "// Generated by model/fit.tcl in the model bench at $corner;*" [lindex $lines 0]]} {
        error "fit: the first line is not that of the model bench at $corner"
    }
    set lines [lsearch -all -inline -not -glob [lrange $lines 1 end] //*]
    if {[lrange $lines 0 1] ne [list "`ifndef $macro" "`define $macro \\"] || [lindex $lines end] ne "`endif"} {
        error "fit: the file does not define $macro"
    }
    set parameters [dict create]
    set body [lrange $lines 2 end-1]
    set pattern "^    \\.(\[A-Z\]\[A-Z0-9_\]*)\\(($number)\\)\$"
    set remaining [llength $body]
    foreach line $body {
        incr remaining -1
        set override [expr {$remaining > 0 ? [string range $line 0 end-3] : $line}]
        if {$remaining > 0 && [string range $line end-2 end] ne ", \\"
                || ![regexp $pattern $override -> name value]} {
            error "fit: cannot read the line: $line"
        }
        dict set parameters $name $value
    }
    if {[dict size $parameters] == 0} {
        error "fit: the file sets no parameter"
    }
    return $parameters
}
