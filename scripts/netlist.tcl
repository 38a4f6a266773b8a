#!/usr/bin/env tclsh
# Netlists one leaf schematic as a subcircuit and checks its port order.

set ports {
    ota_core    {vdd vss inp inn outp outn sensep sensen vcm ib lowgain_n}
    feedback    {vdd vss inp inn sump sumn outp outn tap5_n tap10_n tap20_n}
    bias        {vdd vss iref ib_ota ib_ref ib_cmp}
    dac_ref     {vdd vss vcm ib iu drive gate}
    trim_dac    {vdd vss iu d0 d1 d2 d3 d4 d5 half iop ion}
    comp_preamp {vdd vss inp inn out outm ib en}
    comp_latch  {vdd vss inp inn clk q}
    iref_split  {vdd vss iref iref_i iref_q}
}

lassign $argv schematic outdir
if {$schematic eq "" || $outdir eq ""} {
    puts stderr "usage: netlist.tcl design/CELL.sch OUTDIR"
    exit 2
}
set cell [file rootname [file tail $schematic]]
if {![dict exists $ports $cell]} {
    puts stderr "netlist: $cell has no port list"
    exit 1
}

# xschem needs its own folder in HOME, which CI starts empty
file mkdir [file join $::env(HOME) .xschem] $outdir
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set output [file join $outdir $cell.spice]
file delete -force $output
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $outdir $schematic 2>@1} log]} {
    puts stderr $log
}
if {![file exists $output]} {
    puts stderr "netlist: xschem wrote no $output"
    exit 1
}

# PORT ORDER
set handle [open $output]
set text [read $handle]
close $handle
set text [string map {"\n+" ""} $text]
if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name found]} {
    puts stderr "netlist: no .subckt line in $output"
    exit 1
}
set found [regexp -all -inline {[^\s]+} $found]
set wanted [dict get $ports $cell]
if {$name ne $cell || $found ne $wanted} {
    puts stderr "netlist: $output has .subckt $name $found, wanted $cell $wanted"
    file delete $output
    exit 1
}
