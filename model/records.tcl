#!/usr/bin/env tclsh
# Usage: tclsh model/records.tcl ?-reuse FIT_RUN? ?-transistors RUN?

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable fit_command {signoff sim signoff/tapvane.toml model --samples 0 -j 2 --out build/records/fits}
    variable transistor_run build/signoff/tapvane
    variable transistor_command {signoff run signoff/tapvane.toml}

    # Planted offsets of the calibration sweep, in V
    variable first -19.9937e-3
    variable spacing 0.1531e-3
    variable count 262
    variable range 15.75e-3

    variable dc_step_ns 1.0
    variable spectrum_step_ns 0.1
    variable periods 64
    variable harmonic_count 9
    variable peak 0.5
    variable slots 2
}

source [file join $records::root model fit.tcl]
source [file join $records::root scripts report_table.tcl]

# INPUTS
proc records::read_text {path} {
    join [report::read_lines $path] \n
}

proc records::number_or_fail {value line} {
    if {![string is double -strict $value]} {
        error "cannot read line: $line"
    }
    return $value
}

# fit_parameters.txt holds one "NAME value" line a parameter.
proc records::parameters {path} {
    set parameters [dict create]
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp {^[A-Z][A-Z0-9_]*$} [lindex $fields 0]]} {
            error "$path: cannot read line: $line"
        }
        dict set parameters [lindex $fields 0] [number_or_fail [lindex $fields 1] $line]
    }
    foreach name {R_IN R_F IU IHALF VTRIP K3} {
        if {![dict exists $parameters $name]} {
            error "$path has no $name"
        }
    }
    return $parameters
}

# The testbench's log: "name = value" figures, transfer and calibration
# rows, and the simulator's own $finish line. Any other line means the run
# went wrong, so it fails.
proc records::parse {text} {
    set figures [dict create]
    set transfer {}
    set calibration {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name [number_or_fail $value $line]
        } elseif {$kind eq "transfer" && [llength $fields] == 4} {
            lassign $fields - code half vod
            if {![string is integer -strict $code] || $half ni {0 1}} {
                error "cannot read line: $line"
            }
            lappend transfer [list $code $half [number_or_fail $vod $line]]
        } elseif {$kind eq "calibration" && [llength $fields] == 7} {
            lassign $fields - planted code half done edges vod
            foreach value [list $code $half $done $edges] {
                if {![string is integer -strict $value]} {
                    error "cannot read line: $line"
                }
            }
            lappend calibration [list [number_or_fail $planted $line] $code $half $done $edges \
                [number_or_fail $vod $line]]
        } elseif {[regexp {\$finish called at} $line]} {
            continue
        } else {
            error "cannot read line: $line"
        }
    }
    if {![dict exists $figures finished]} {
        error "the testbench did not finish"
    }
    if {![dict exists $figures gain] || [dict get $figures gain] <= 1.0} {
        error "the testbench gave no DC gain above 1"
    }
    dict create figures $figures transfer $transfer calibration $calibration
}

proc records::read_samples {path} {
    set samples {}
    foreach line [split [read_text $path] \n] {
        lappend samples [number_or_fail [string trim $line] $line]
    }
    return $samples
}

# Figures of the transistor run at each corner, samples left out
proc records::transistor {entries row} {
    set values [dict create]
    foreach entry $entries {
        lassign $entry name where value
        if {$name eq $row && ![report::sampled $where]} {
            dict set values $where $value
        }
    }
    return $values
}

# HARMONICS
# Peak amplitudes of harmonics 1 to count over a record of whole periods,
# from direct sums at their bins. The angles come from one table indexed
# modulo the record length, so they carry no rounding drift.
proc records::harmonics {samples periods count} {
    variable pi
    set total [llength $samples]
    if {$periods < 1 || $total == 0 || $total % $periods != 0} {
        error "$total samples are not a whole number of $periods periods"
    }
    if {2 * $count * $periods >= $total} {
        error "harmonic $count is beyond half the sample rate"
    }
    set cosines {}
    set sines {}
    for {set index 0} {$index < $total} {incr index} {
        lappend cosines [expr {cos(2.0 * $pi * $index / $total)}]
        lappend sines [expr {sin(2.0 * $pi * $index / $total)}]
    }
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set stride [expr {$harmonic * $periods}]
        set index 0
        set real 0.0
        set imaginary 0.0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary + $sample * [lindex $sines $index]}]
            set index [expr {($index + $stride) % $total}]
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $total}]
    }
    return $amplitudes
}

proc records::dbc {amplitude fundamental} {
    if {!($fundamental > 0)} {
        error "no fundamental"
    }
    if {$amplitude <= 1e-12 * $fundamental} {
        return -240.0
    }
    expr {20.0 * log10($amplitude / $fundamental)}
}

# TRIM TRANSFER
# rows: code, half, differential output with the inputs at vcm. The offset
# a code cancels is the output over the gain with its sign reversed.
proc records::transfer {rows gain} {
    set offsets [dict create]
    foreach row $rows {
        lassign $row code half vod
        if {$code < 0 || $code > 63 || [dict exists $offsets $half $code]} {
            error "transfer row out of place: $row"
        }
        dict set offsets $half $code [expr {-$vod / $gain}]
    }
    foreach half {0 1} {
        if {![dict exists $offsets $half] || [dict size [dict get $offsets $half]] != 64} {
            error "the transfer lacks codes with half $half"
        }
    }

    set low [dict get $offsets 0 0]
    set high [dict get $offsets 0 63]
    set step [expr {($high - $low) / 63.0}]
    if {$step <= 0} {
        error "the offset falls with the code"
    }
    set worst 0.0
    set shift 0.0
    foreach half {0 1} {
        for {set code 0} {$code < 63} {incr code} {
            set each [expr {[dict get $offsets $half [expr {$code + 1}]] - [dict get $offsets $half $code]}]
            set worst [expr {max($worst, abs($each / $step - 1.0))}]
        }
    }
    for {set code 0} {$code < 64} {incr code} {
        set shift [expr {$shift + [dict get $offsets 1 $code] - [dict get $offsets 0 $code]}]
    }
    set shift [expr {$shift / 64.0}]

    dict create step $step low $low high $high range [expr {min(-$low, $high)}] \
        step_error $worst half_unit [expr {$shift / $step}] \
        shortfall [expr {$step / 2.0 - abs($shift)}] offsets $offsets
}

# trim_transfer.dat, codes 0 to 63 with the half unit off, in mV
proc records::transfer_data {summary} {
    set lines [list "code offset_mv"]
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [format "%d %.4f" $code [expr {[dict get $summary offsets 0 $code] * 1e3}]]
    }
    join $lines \n
}

# CALIBRATION
# rows: planted offset, code, half, done, edges, output after done. A miss
# is a search that never finished, a half unit left on, a code below that of
# a smaller offset, or a residual beyond the limit within the range.
proc records::calibration {rows gain limit range} {
    if {[llength $rows] == 0} {
        error "the calibration has no rows"
    }
    set rows [lsort -real -index 0 $rows]
    set misses {}
    set worst 0.0
    set worst_at ""
    set inside 0
    set finished 0
    set previous -1
    foreach row $rows {
        lassign $row planted code half done edges vod
        set residual [expr {$vod / $gain}]
        set reasons {}
        if {$done == 1} {
            incr finished
        } else {
            lappend reasons "done never rose"
        }
        if {$half != 0} {
            lappend reasons "half unit left on"
        }
        if {$code < $previous} {
            lappend reasons "code below the previous offset's $previous"
        }
        set previous $code
        if {abs($planted) <= $range} {
            incr inside
            if {$worst_at eq "" || abs($residual) > abs($worst)} {
                set worst $residual
                set worst_at $planted
            }
            if {abs($residual) > $limit} {
                lappend reasons "residual beyond the limit"
            }
        }
        if {[llength $reasons] > 0} {
            lappend misses [list $planted $code $residual [join $reasons ", "]]
        }
    }
    if {$inside == 0} {
        error "no planted offset lies within the range"
    }
    dict create count [llength $rows] inside $inside finished $finished worst $worst \
        worst_at $worst_at first [lindex $rows 0 0] last [lindex $rows end 0] \
        first_code [lindex $rows 0 1] last_code [lindex $rows end 1] misses $misses
}

# RESTRUCTUREDTEXT
proc records::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings: $row"
        }
        lappend lines "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend lines "     - $cell"
        }
    }
    join $lines \n
}

proc records::signed_mv {value} {
    format %+.3f [expr {$value * 1e3}]
}

proc records::lookup {values corner form} {
    if {[dict exists $values $corner]} {
        return [format $form [dict get $values $corner]]
    }
    return "not run"
}

# The document, from one dict a corner with keys parameters, figures,
# transfer, trip, limit, calibration and harmonics, the transistor entries,
# and the netlist source of the fit and the transistor runs (report::source).
# Paragraphs are single lines here and folded by wrap.
proc records::document {results entries fits fit_line notes sources} {
    variable corners
    variable range
    variable first
    variable spacing
    variable count
    variable periods
    variable harmonic_count
    variable dc_step_ns
    variable spectrum_step_ns
    variable transistor_run
    variable transistor_command

    set transistor_range [transistor $entries trim_range]
    set transistor_dnl [transistor $entries dac_dnl]
    set transistor_hd3 [transistor $entries hd3]
    set fit_words [report::source_words [dict get $sources fit]]
    set steps "with a $dc_step_ns ns step for the DC records and a $spectrum_step_ns ns step for the\
spectrum. The transistor figures beside them are the values of ``$transistor_command`` in\
``$transistor_run``, with [report::source_words [dict get $sources transistors]]."

    set text {}
    lappend text ".. Generated by model/records.tcl from the runs below; do not edit." "" \
        "Model records" \
        "=============" ""
    if {$fit_line ne ""} {
        lappend text "We run the real-number model of the channel (``tapvane_rnm``) with the fitted\
parameters of each corner and the trim search (``trim_sar``) in the loop, for the records that\
take too long for CI. The parameters come from the fit run" "" "    $fit_line" "" \
            "with $fit_words, and the records from ``make records`` in Icarus, $steps"
    } else {
        lappend text "We run the real-number model of the channel (``tapvane_rnm``) with the fitted\
parameters of each corner and the trim search (``trim_sar``) in the loop, for the records that\
take too long for CI. The parameters come from the earlier fit run in ``$fits``, with\
$fit_words, and the records from ``make records`` in Icarus, $steps"
    }
    foreach note $notes {
        lappend text "" $note
    }

    # trim transfer
    lappend text "" "Trim transfer" "-------------" "" \
        "Every code from 0 to 63 is set with the half unit off and on, with the inputs at vcm. The\
offset a code cancels is the model's DC output divided by its DC gain from the source, with the\
sign reversed, so a higher code cancels a more positive offset. The ends are given with the half\
unit off, as the search leaves it, and the range is the shorter end. The half unit is the offset\
it adds, as a share of the mean step." "" \
        "The model's DAC is linear by construction, so its step error shows rounding only. The\
nonlinearity of the DAC is the transistors' ``dac_dnl`` row, given beside it." ""
    set rows {}
    foreach corner $corners {
        set transfer [dict get $results $corner transfer]
        set shorter [dict get $transfer range]
        lappend rows [list $corner [format %.4f [dict get $results $corner figures gain]] \
            [format %.4f [expr {[dict get $transfer step] * 1e3}]] [signed_mv [dict get $transfer low]] \
            [signed_mv [dict get $transfer high]] [format %.3f [expr {$shorter * 1e3}]] \
            [lookup $transistor_range $corner %.3f] [format %.3f [expr {abs([dict get $transfer half_unit])}]] \
            [format %.1e [dict get $transfer step_error]] [lookup $transistor_dnl $corner %.3f] \
            [expr {$shorter >= $range ? "met" : "missed"}]]
    }
    lappend text [table [list Corner "DC gain" "Step (mV)" "Code 0 (mV)" "Code 63 (mV)" "Range (mV)" \
        "Transistors' range (mV)" "Half unit (LSB)" "Step error (LSB)" "Transistors' DNL (LSB)" \
        "Range of [format %.2f [expr {$range * 1e3}]] mV"] $rows]
    lappend text "" ".. figure:: trim_transfer.png" "" \
        "   Trim transfer of the real-number model at tt with the half unit off, from" \
        "   ``make records`` on the fit in ``$fits``."

    # calibration
    set last [expr {$first + ($count - 1) * $spacing}]
    lappend text "" "Calibration" "-----------" "" \
        "``trim_sar`` calibrates the model from reset with a 1 MHz clock for $count planted offsets\
from [signed_mv $first] to [signed_mv $last] mV, [format %.4f [expr {$spacing * 1e3}]] mV apart.\
The residual is the model's output after done divided by its DC gain from the source. Within\
[format %.2f [expr {$range * 1e3}]] mV either way it must stay within half a step plus the\
comparator's offset referred to the mixer (the model's ``VTRIP`` over its gain)." "" \
        "The search runs with the half unit on and turns it off at done. A half unit short of half a\
step therefore lets a residual exceed half a step by the shortfall, which is given beside the\
limit but not added to it." ""
    set rows {}
    set misses {}
    set beyond 0
    set unexplained 0
    foreach corner $corners {
        set calibration [dict get $results $corner calibration]
        set limit [dict get $results $corner limit]
        set shortfall [dict get $results $corner transfer shortfall]
        lappend rows [list $corner "[dict get $calibration inside] of [dict get $calibration count]" \
            [dict get $calibration finished] [signed_mv [dict get $calibration worst]] \
            [signed_mv [dict get $calibration worst_at]] [format %.4f [expr {$limit * 1e3}]] \
            [format %.4f [expr {abs([dict get $results $corner trip]) * 1e3}]] \
            [format %.4f [expr {$shortfall * 1e3}]] \
            [dict get $calibration first_code] [dict get $calibration last_code] \
            [llength [dict get $calibration misses]]]
        foreach miss [dict get $calibration misses] {
            lassign $miss planted code residual reason
            set excess ""
            if {abs($residual) > $limit} {
                set excess [format %.4f [expr {(abs($residual) - $limit) * 1e3}]]
                incr beyond
                if {abs($residual) - $limit > $shortfall} {
                    incr unexplained
                }
            }
            lappend misses [list $corner [signed_mv $planted] $code [signed_mv $residual] $excess $reason]
        }
    }
    lappend text [table [list Corner "Offsets in range" Done "Worst residual (mV)" "At offset (mV)" \
        "Limit (mV)" "Comparator (mV)" "Half-unit shortfall (mV)" "Code at [signed_mv $first] mV" \
        "Code at [signed_mv $last] mV" Misses] $rows]
    lappend text ""
    if {[llength $misses] == 0} {
        lappend text "No planted offset missed."
    } else {
        set sentence "The planted offsets below missed. The excess is the residual's size beyond the limit."
        if {$beyond > 0 && $unexplained == 0} {
            append sentence " Every excess lies within its corner's half-unit shortfall."
        } elseif {$unexplained > 0} {
            append sentence " $unexplained of the $beyond excesses exceed their corner's half-unit shortfall."
        }
        lappend text $sentence "" [table {Corner "Offset (mV)" Code "Residual (mV)" "Excess (mV)" Reason} $misses]
    }

    # spectrum
    lappend text "" "Output spectrum" "---------------" "" \
        "The channel is first calibrated with the inputs at vcm, and the code it finds is kept. The\
source then drives a 1 MHz sine, sized from a first run of the tone for a 0.5 V peak differential\
output (1 Vpp). After four periods the output is sampled every 1 ns over $periods periods, and\
harmonics 1 to $harmonic_count are taken by a DFT at their bins. The transistors' HD3 is the\
``hd3`` row at the same swing and frequency." ""
    set rows {}
    set levels {}
    set differences {}
    foreach corner $corners {
        set amplitudes [dict get $results $corner harmonics]
        set fundamental [lindex $amplitudes 0]
        set hd3 [dbc [lindex $amplitudes 2] $fundamental]
        set difference ""
        if {[dict exists $transistor_hd3 $corner]} {
            set difference [format %+.1f [expr {$hd3 - [dict get $transistor_hd3 $corner]}]]
            lappend differences $difference
        }
        lappend rows [list $corner [dict get $results $corner figures spectrum_code] \
            [format %.4f $fundamental] [format %.1f [dbc [lindex $amplitudes 1] $fundamental]] \
            [format %.1f $hd3] [lookup $transistor_hd3 $corner %.1f] $difference \
            [format %.4f [dict get $results $corner parameters K3]]]
        set row [list $corner]
        foreach amplitude [lrange $amplitudes 1 end] {
            lappend row [format %.1f [dbc $amplitude $fundamental]]
        }
        lappend levels $row
    }
    lappend text [table {Corner Code "Output peak (V)" "HD2 (dBc)" "HD3 (dBc)" \
        "Transistors' HD3 (dBc)" "Model less transistors (dB)" "K3 (1/V²)"} $rows]
    lappend text "" "The model's only nonlinearity is the odd compression ``K3`` inside the loop, so\
its even harmonics come from the residual offset alone. ``K3`` is fitted to the DC transfer of the\
blocks."
    if {[llength $differences] > 0} {
        set differences [lsort -real $differences]
        set least [lindex $differences 0]
        set greatest [lindex $differences end]
        if {$least >= 0} {
            set sentence "lies [format %.1f $least] to [format %.1f $greatest] dB above the transistors'"
        } elseif {$greatest <= 0} {
            set sentence "lies [format %.1f [expr {-$greatest}]] to [format %.1f [expr {-$least}]] dB\
below the transistors'"
        } else {
            set sentence "differs from the transistors' by $least to $greatest dB"
        }
        lset text end "[lindex $text end] At 1 MHz the model's HD3 $sentence."
    }
    set header {Corner}
    for {set harmonic 2} {$harmonic <= $harmonic_count} {incr harmonic} {
        lappend header "H$harmonic (dBc)"
    }
    lappend text "" "Every harmonic of the model is given below, relative to the fundamental, with\
-240 dBc standing for a level below the rounding of the sums." "" [table $header $levels]
    return "[wrap [join $text \n]]\n"
}


# BENCH TIMES
# A run's wall time is from its command file, written as the run starts, to
# the last write of its log, in whole seconds. A deck bench logs to run.log
# and a command bench (the model, logic and flow) to command.log. Returns a
# dict of bench to {runs total longest}.
proc records::bench_times {run} {
    set spec [file join $run spec]
    set folders [glob -nocomplain -type d -directory $spec */*]
    if {[llength $folders] == 0} {
        error "no bench runs in $spec"
    }
    set times {}
    foreach folder $folders {
        set log ""
        foreach name {run.log command.log} {
            set candidate [file join $folder $name]
            if {[file exists $candidate] && [file exists $candidate.cmd]} {
                set log $candidate
                break
            }
        }
        if {$log eq ""} {
            error "$folder holds no run.log or command.log with its command file"
        }
        set seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
        if {$seconds < 0} {
            error "$folder: its log is older than its command file"
        }
        set bench [file tail [file dirname $folder]]
        set figures {0 0 0}
        if {[dict exists $times $bench]} {
            set figures [dict get $times $bench]
        }
        lassign $figures runs total longest
        dict set times $bench [list [incr runs] [expr {$total + $seconds}] [expr {max($longest, $seconds)}]]
    }
    return $times
}

# The benches of the greatest total time, greatest first
proc records::longest {times count} {
    set order [lsort -integer -decreasing -index 2 [lmap {bench figures} $times {
        list $bench {*}$figures
    }]]
    lrange $order 0 [expr {$count - 1}]
}

proc records::times_section {times run command} {
    set rows [lmap entry [longest $times 5] {
        lassign $entry bench runs total longest
        list ``$bench`` $runs $total $longest
    }]
    set text [list "" "Longest benches" "---------------" "" \
        "The five benches that took the most wall time in ``$command``, from the run\
folders in ``$run``. A run is timed from its command file to the last write of its log, and the\
runs of one bench add up whether or not they ran side by side." "" \
        [table {Bench Runs "Total (s)" "Longest run (s)"} $rows]]
    return "[wrap [join $text \n]]\n"
}

# Prose lines are folded at 78 columns. Indented lines belong to tables,
# figures and literal blocks and are left alone. Spaces inside an inline
# literal are held as NUL while folding, so no literal breaks.
proc records::wrap {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string length $line] <= 78 || [string match {[ .]*} $line]} {
            lappend lines $line
            continue
        }
        set parts {}
        set inside 0
        foreach part [split [string map {`` \x01} $line] \x01] {
            lappend parts [expr {$inside ? [string map {" " \x00} $part] : $part}]
            set inside [expr {!$inside}]
        }
        set current ""
        foreach word [split [join $parts ``] " "] {
            set word [string map {\x00 " "} $word]
            if {$current ne "" && [string length "$current $word"] > 78} {
                lappend lines $current
                set current $word
            } else {
                set current [expr {$current eq "" ? $word : "$current $word"}]
            }
        }
        lappend lines $current
    }
    join $lines \n
}

# JOBS
# Runs commands at most slots at a time. Each entry is {name command log}.
# Returns a dict of name to {status output}.
proc records::run_jobs {jobs slots} {
    variable queue $jobs
    variable running 0
    variable results [dict create]
    variable finished 0
    while {[llength $queue] > 0 && $running < $slots} {
        start_job
    }
    if {$running > 0} {
        vwait records::finished
    }
    return $results
}

proc records::start_job {} {
    variable queue
    variable running
    set queue [lassign $queue job]
    lassign $job name command log
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list records::read_job $channel $name $log ""]
    incr running
    puts "records: $name"
}

proc records::read_job {channel name log text} {
    variable queue
    variable running
    variable results
    variable finished
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list records::read_job $channel $name $log $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    dict set results $name [list $status $text]
    incr running -1
    if {[llength $queue] > 0} {
        start_job
    } elseif {$running == 0} {
        set finished 1
    }
}

# CORNER FIGURES
# runs: the parsed logs of one corner by kind (transfer, calibration_low,
# calibration_high, spectrum), and samples the spectrum's sample file.
proc records::corner {parameters runs samples} {
    variable count
    variable range
    variable periods
    variable harmonic_count
    variable peak

    set gain [dict get $runs transfer figures gain]
    set transfer [transfer [dict get $runs transfer transfer] $gain]
    set trip [expr {[dict get $parameters VTRIP] / $gain}]
    set limit [expr {[dict get $transfer step] / 2.0 + abs($trip)}]
    set rows [concat [dict get $runs calibration_low calibration] [dict get $runs calibration_high calibration]]
    if {[llength $rows] != $count} {
        error "the calibration gave [llength $rows] rows, not $count"
    }
    set calibration [calibration $rows $gain $limit $range]

    set figures [dict get $runs spectrum figures]
    foreach name {spectrum_code spectrum_done periods samples_per_period} {
        if {![dict exists $figures $name]} {
            error "the spectrum run printed no $name"
        }
    }
    if {[dict get $figures spectrum_done] != 1} {
        error "the search before the tone never finished"
    }
    if {[dict get $figures periods] != $periods} {
        error "the spectrum ran [dict get $figures periods] periods, not $periods"
    }
    set samples [read_samples $samples]
    if {[llength $samples] != $periods * [dict get $figures samples_per_period]} {
        error "[llength $samples] samples do not make $periods periods"
    }
    set harmonics [harmonics $samples $periods $harmonic_count]
    if {abs([lindex $harmonics 0] / $peak - 1.0) > 0.01} {
        error "the output peak is [lindex $harmonics 0] V, not $peak V"
    }

    dict create parameters $parameters figures [dict replace $figures gain $gain] \
        transfer $transfer trip $trip limit $limit calibration $calibration harmonics $harmonics
}

# Misses written into the document: calibration misses and a short range
proc records::misses {results} {
    variable range
    set total 0
    dict for {corner result} $results {
        incr total [llength [dict get $result calibration misses]]
        if {[dict get $result transfer range] < $range} {
            incr total
        }
    }
    return $total
}

proc records::write {path text} {
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# MAIN
proc records::main {arguments} {
    variable root
    variable corners
    variable fit_command
    variable transistor_run
    variable transistor_command
    variable first
    variable spacing
    variable count
    variable dc_step_ns
    variable spectrum_step_ns
    variable periods
    variable slots

    cd $root
    set build build/records
    set notes {}
    set fits ""
    # FIT_RUN is an earlier fit run holding spec/model/CORNER/fit_parameters.txt,
    # and RUN a signoff run holding spec/values.csv.
    set usage "usage: records.tcl ?-reuse FIT_RUN? ?-transistors RUN?"
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -reuse {set fits $value}
            -transistors {set transistor_run $value}
            default {error $usage}
        }
    }

    # the transistor figures are read first, so a missing run stops here
    set values [file join $transistor_run spec values.csv]
    set entries [report::values $values]
    set measured [file mtime $values]
    dict set sources transistors [report::source $transistor_run]
    set times [bench_times $transistor_run]

    # FIT
    if {$fits ne ""} {
        set fit_line ""
    } else {
        set fits $build/fits
        set fit_line $fit_command
        file delete -force $fits
        if {[catch {exec {*}$fit_command >@stdout 2>@stderr}]} {
            lappend notes "The fit run ended with rows missed, which its table in\
``$fits/spec/table.md`` lists. The records use its parameters all the same."
        }
    }

    dict set sources fit [report::source $fits]

    # A transistor run older than the netlists may describe another design.
    set newest 0
    foreach netlist [glob -nocomplain build/netlist/*.spice] {
        set newest [expr {max($newest, [file mtime $netlist])}]
    }
    if {$measured < $newest} {
        lappend notes "The transistor run is older than the leaf netlists of the fit, so a design\
change made between them shows as a difference between the model and the transistors."
    }

    # IMAGES AND JOBS
    # The calibration sweep is split in two, so the two slots stay busy.
    set jobs {}
    set low_count [expr {$count / 2}]
    foreach corner $corners {
        set folder [file join $build $corner]
        file mkdir $folder
        set parameters [parameters [file join $fits spec model $corner fit_parameters.txt]]
        dict set parameter_sets $corner $parameters
        foreach {kind step} [list dc $dc_step_ns spectrum $spectrum_step_ns] {
            set handle [open [file join $folder $kind.sv] w]
            puts -nonewline $handle [fit::defparams [dict replace $parameters STEP_NS $step] records_tb.dut]
            close $handle
            exec iverilog -g2012 -o [file join $folder $kind.vvp] model/records_tb.sv \
                design/tapvane_rnm.sv design/trim_search.sv design/trim_gain.sv design/trim_sar.sv [file join $folder $kind.sv] 2>@1
        }
        set dc [file join $folder dc.vvp]
        file delete [file join $folder spectrum.dat]
        lappend jobs \
            [list $corner calibration_low [list vvp -n $dc +record=calibration +first=$first \
                +spacing=$spacing +count=$low_count]] \
            [list $corner calibration_high [list vvp -n $dc +record=calibration \
                +first=[expr {$first + $low_count * $spacing}] +spacing=$spacing \
                +count=[expr {$count - $low_count}]]] \
            [list $corner spectrum [list vvp -n [file join $folder spectrum.vvp] +record=spectrum \
                +samples=[file join $folder spectrum.dat] +periods=$periods]] \
            [list $corner transfer [list vvp -n $dc +record=transfer]]
    }

    # SIMULATIONS
    set outputs [run_jobs [lmap job $jobs {
        lassign $job corner kind command
        list $corner/$kind $command [file join $build $corner $kind.log]
    }] $slots]
    set failed {}
    foreach job $jobs {
        lassign $job corner kind
        lassign [dict get $outputs $corner/$kind] status text
        if {$status} {
            lappend failed $corner/$kind
        } elseif {[catch {parse $text} parsed]} {
            lappend failed "$corner/$kind ($parsed)"
        } else {
            dict set runs $corner $kind $parsed
        }
    }
    if {[llength $failed] > 0} {
        error "runs failed: [join $failed {, }]; their logs are in $build"
    }

    # RECORDS
    foreach corner $corners {
        if {[catch {corner [dict get $parameter_sets $corner] [dict get $runs $corner] \
                [file join $build $corner spectrum.dat]} result]} {
            error "$corner: $result"
        }
        dict set results $corner $result
    }
    write $build/trim_transfer.dat "[transfer_data [dict get $results tt transfer]]\n"
    set section [times_section $times $transistor_run $transistor_command]
    write doc/records.rst "[document $results $entries $fits $fit_line $notes $sources]$section"
    puts "records: wrote doc/records.rst and $build/trim_transfer.dat, [misses $results] miss(es)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
