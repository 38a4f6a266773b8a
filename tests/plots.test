package require tcltest
package require fileutil
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build run-plots-[pid]]
set transfer [file join $root tests cases trim_transfer trim_transfer.dat]
file mkdir $scratch
cd $root

# Exit status of one gnuplot script, and whether it left a PNG under 60 kB
proc draw {script arguments} {
    set output [file join $::scratch [file rootname $script].png]
    file delete $output
    set status [catch {exec gnuplot -c scripts/plots/$script {*}$arguments $output 2>@1} log]
    set drawn 0
    if {[file exists $output]} {
        set handle [open $output rb]
        set drawn [expr {[read $handle 4] eq "\x89PNG" && [file size $output] < 60000}]
        close $handle
    }
    list $status $drawn
}

# A run folder of made-up bench data in the layout that signoff sim leaves
proc write_data {run bench corner header rows} {
    set folder [file join $run spec $bench $corner]
    file mkdir $folder
    set handle [open [file join $folder $bench.dat] w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

proc made_up_run {} {
    set run [file join $::scratch made_up]
    set frequencies {}
    for {set step 0} {$step < 241} {incr step} {
        lappend frequencies [expr {1e3*10**($step/40.0)}]
    }
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        write_data $run closed_loop $corner "frequency gain_db" \
            [lmap f $frequencies {list $f [expr {19.5 - 10*log10(1 + ($f/1e7)**2)}]}]
    }
    foreach gain {5.0 10.0 20.0} {
        write_data $run closed_loop tt_gain_$gain "frequency gain_db" \
            [lmap f $frequencies {list $f [expr {20*log10($gain) - 0.4 - 10*log10(1 + ($f/1e7)**2)}]}]
    }
    foreach bench {dm_loop cm_loop} {
        write_data $run $bench tt "frequency tloop_db tloop_phase" \
            [lmap f $frequencies {list $f [expr {48 - 20*log10(1 + $f/1e4)}] [expr {-atan($f/1e4)*180/acos(-1)}]}]
    }
    write_data $run hd3 tt "harmonic dbc" {{1 0} {2 -110} {3 -74} {4 -140} {5 -103} {6 -150} {7 -140} {8 -148} {9 -162}}
    set sweep {}
    for {set step -240} {$step <= 240} {incr step} {
        set vout [expr {$step*0.0047}]
        lappend sweep [list [expr {$step*0.0005}] $vout [expr {-1e-3 - 1e-3*$vout**2}]]
    }
    write_data $run cm_shift tt_gain_10.0_plot_sweep_1.0 "v-sweep vout shift" $sweep
    set wave {}
    for {set step 0} {$step < 2805} {incr step} {
        set time [expr {$step*1e-8}]
        lappend wave [list $time [expr {$time < 17.5e-6 ? 0.047 : 0.0}] [expr {$time < 12.5e-6 ? 32 : 41}] [expr {$time < 17.5e-6 ? 0 : 1.8}]]
    }
    write_data $run channel tt "time difference code_now done" $wave
    return $run
}

set run [made_up_run]

# TRIM TRANSFER
test transfer-draws {the trim transfer is drawn from one row a code} -body {
    draw trim_transfer.gp [list $transfer]
} -result {0 1}

test transfer-short {a file that stops before code 63 fails} -body {
    set short [file join $scratch short.dat]
    fileutil::writeFile $short [join [lrange [split [fileutil::cat $transfer] \n] 0 40] \n]
    draw trim_transfer.gp [list $short]
} -result {1 0}

test transfer-missing {a missing file fails} -body {
    draw trim_transfer.gp [list [file join $scratch nothing.dat]]
} -result {1 0}

# BENCH PLOTS
foreach script {closed_loop.gp closed_loop_gains.gp loop_gain.gp hd3.gp cm_shift.gp calibration.gp} {
    test draws-$script "$script draws from a run folder" -body {
        draw $script [list $run]
    } -result {0 1}

    test empty-$script "$script fails on a run folder without data" -body {
        draw $script [list [file join $scratch empty]]
    } -result {1 0}
}

test one-corner-missing {the closed-loop plot fails when one corner is missing} -body {
    file rename [file join $run spec closed_loop ss_hot] [file join $run spec closed_loop ss_hot.away]
    draw closed_loop.gp [list $run]
} -result {1 0}

test one-gain-missing {the plot of the gains fails when one gain is missing} -body {
    file rename [file join $run spec closed_loop tt_gain_20.0] [file join $run spec closed_loop tt_gain_20.0.away]
    draw closed_loop_gains.gp [list $run]
} -result {1 0}

file delete -force $scratch
cleanupTests
