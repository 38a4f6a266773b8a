#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set build build/logic
file mkdir $build
set failures 0

proc fail {message} {
    global failures
    puts "FAIL $message"
    incr failures
}

# Runs a command and returns its output with its exit status.
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status 1
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            set output "could not run [lindex $args 0]: $output"
        }
    }
    return [list $status $output]
}

# Value printed as "name = number", or the empty string.
proc figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# BUILD
# The pair's images leave trim_sar out: an extra top module would be the
# first root that d_cosim loads.
set search {design/trim_search.sv design/trim_gain.sv}
set sources [list {*}$search design/trim_sar.sv]
set builds [list \
    $build/trim_sar.vvp          [list design/trim_sar_cosim.sv {*}$sources] \
    $build/trim_sar_tb.vvp       [list tests/logic/trim_sar_tb.sv {*}$sources] \
    $build/trim_sar_reset_tb.vvp [list tests/logic/trim_sar_reset_tb.sv {*}$sources] \
    $build/trim_sar_iq.vvp       [list design/trim_sar_iq_cosim.sv design/trim_sar_iq.sv {*}$search] \
    $build/trim_sar_iq_tb.vvp    [list tests/logic/trim_sar_iq_tb.sv design/trim_sar_iq.sv {*}$search]]
# Each image is written beside its place and then moved in, so a channel run
# that is loading the product image never finds it missing.
foreach {target files} $builds {
    set fresh $target.new
    file delete -force $fresh
    lassign [run iverilog -g2012 -o $fresh {*}$files] status output
    if {$status || ![file exists $fresh]} {
        puts $output
        fail "iverilog $target"
    } else {
        file rename -force $fresh $target
    }
}
if {$failures > 0} {
    puts "logic tests: build failed"
    exit 1
}

# ONE ROOT IN EACH D_COSIM IMAGE
foreach {image top} [list $build/trim_sar.vvp trim_sar_cosim $build/trim_sar_iq.vvp trim_sar_iq_cosim] {
    set handle [open $image]
    set text [read $handle]
    close $handle
    set roots [regexp -all -inline -line {\.scope module, "(\w+)" "\w+" \d+ \d+;$} $text]
    set names [lmap {line name} $roots {set name}]
    if {$names ne [list $top]} {
        fail "[file tail $image] has the roots {$names}, not $top alone"
    }
}

# SELF-CHECKING TESTBENCH
lassign [run vvp -n $build/trim_sar_tb.vvp] status output
puts $output
set count [figure $output failures]
if {$count eq ""} {
    fail "trim_sar_tb printed no failure count"
} elseif {$status || $count != 0} {
    fail "trim_sar_tb: $count failed checks"
}

# RESET TEST
lassign [run vvp -n $build/trim_sar_reset_tb.vvp] status output
puts $output
set unknowns [figure $output reset_unknowns]
set mismatches [figure $output reset_mismatches]
if {$unknowns eq "" || $mismatches eq ""} {
    fail "trim_sar_reset_tb printed no counts"
} elseif {$status || $unknowns != 0 || $mismatches != 0} {
    fail "trim_sar_reset_tb: $unknowns unknown and $mismatches wrong outputs"
}

# PAIR
lassign [run vvp -n $build/trim_sar_iq_tb.vvp] status output
puts $output
set count [figure $output failures]
if {$count eq ""} {
    fail "trim_sar_iq_tb printed no failure count"
} elseif {$status || $count != 0} {
    fail "trim_sar_iq_tb: $count failed checks"
}

# PLANTED LATE COMPARATOR
# This is a deliberate test case. The testbench's comparator answers one
# period late, so the testbench must report failures and exit non-zero.
lassign [run vvp -n $build/trim_sar_tb.vvp +late] status output
set count [figure $output failures]
if {$count eq ""} {
    fail "late comparator run printed no failure count"
} elseif {$status && $count > 0} {
    puts "PASS deliberate test case, comparator one period late: caught with $count failed checks"
} else {
    fail "deliberate test case, comparator one period late: not caught (failures = $count)"
}

# SYNTHESIS
# Yosys's abc hangs where TMPDIR is long.
set env(TMPDIR) /tmp
lassign [run yosys -q -p "read_slang $sources; synth -top trim_sar; check -assert; tee -o $build/synth_stat.txt stat"] status output
if {$status || ![file exists $build/synth_stat.txt]} {
    puts $output
    fail "yosys synthesis of trim_sar"
} else {
    set handle [open $build/synth_stat.txt]
    set report [read $handle]
    close $handle
    if {[regexp {(\d+)\s+cells} $report -> cells]} {
        puts "synth_cells = $cells"
    } else {
        fail "yosys reported no cell count"
    }
}

# CO-SIMULATION SMOKE TEST
# The deck and its $ROOT includes are written out with the root as a relative
# path, because ngspice lowers the case of a path in sim_args.
set smoke $build/cosim_smoke
file mkdir $smoke
set relative ../../..
proc expand {path relative} {
    set handle [open $path]
    set text [string map [list {$ROOT} $relative] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+\.\./\.\./\.\./(\S+)} $line -> included]} {
            lappend lines "* from $included" [string trimright [expand $included $relative] "\n"]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}
set deck [split [expand tests/logic/cosim_smoke.sp $relative] "\n"]
set handle [open $smoke/cosim_smoke.sp w]
puts $handle [lindex $deck 0]
puts $handle "* Generated by tests/logic/run.tcl from tests/logic/cosim_smoke.sp"
puts $handle [join [lrange $deck 1 end] "\n"]
close $handle
set here [pwd]
cd $smoke
# ngspice can hang when Icarus finds no image, so the run is bounded.
lassign [run timeout 120 ngspice -b cosim_smoke.sp] status output
cd $here
set code [figure $output cosim_code]
if {$status || $code eq ""} {
    puts $output
    fail "cosim_smoke.sp"
} else {
    puts "cosim_code = $code"
    puts "cosim_done_us = [figure $output cosim_done_us]"
}

# SUMMARY
if {$failures > 0} {
    puts "logic tests: $failures failed"
    exit 1
}
puts "logic tests: all passed"
