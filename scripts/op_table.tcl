#!/usr/bin/env tclsh
# Writes doc/amplifier_op.rst: the OTA's operating point at tt from the
# schematic netlists, with every size read from build/netlist/ota_core.spice.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/op_table
file mkdir $work

# DEVICES
# Each row is one device with its parallel parts (M8A, M8B) summed, shown
# by the operating point of its first part.
set rows {
    {M1, M2}           {input pair}          XM1
    {M3}               tail                  XM3
    {M4}               {ib diode}            XM4
    {M5}               {fixed-load feed}     XM5
    {M43}              {cascode of M5}       XM43
    {M6, M7}           {fixed load}          XM6
    {M10}              {fixed-load diode}    XM10
    {M8, M9}           {controlled load}     XM8A
    {M44, M45}         {cascode of M8}       XM44
    {M11, M12}         {CMFB diode}          XM11A
    {M13, M14}         {stage 2}             XM13
    {M15, M16}         sink                  XM15
    {M17, M18}         {CMFB tail}           XM17
    {MSA1}             {top of sense stack}  XMSA1
    {MSA11}            {foot of sense stack} XMSA11
}

proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SIZES FROM THE NETLIST
set netlist [string map {"\n+" " "} [read_file build/netlist/ota_core.spice]]
foreach line [split $netlist \n] {
    if {[regexp -nocase {^(XM\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s.*\mL=(\S+)\s+W=(\S+)} $line -> name model l w]} {
        set name [string toupper $name]
        regsub {[A-Z]$} $name {} group
        if {[regexp {^XMS|^XMR} $name]} {
            set group $name
        }
        set model_of($group) $model
        set length_of($group) $l
        set width_of($group) [expr {[info exists width_of($group)] ? $width_of($group) + $w : $w}]
        incr parts_of($group)
        set instance_model($name) $model
    }
}

# OPERATING POINT
set probes {}
foreach {label role instance} $rows {
    if {![info exists instance_model($instance)]} {
        error "no $instance in the ota_core netlist"
    }
    set device "@m.xota.[string tolower $instance].msky130_fd_pr__$instance_model($instance)"
    foreach quantity {id gm vgs vds vdsat} {
        lappend probes "print $device\[$quantity\]"
    }
}
set deck [open $work/op.sp w]
puts $deck "* OTA operating point for doc/amplifier_op.rst
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $root/build/netlist/bias.spice
.include $root/build/netlist/ota_core.spice
.include $root/build/netlist/feedback.spice
.temp 27
Vdd vdd 0 1.8
Vcm vcm 0 0.9
Iref iref 0 10u
Xbias vdd 0 iref ib_ota ib_ref ib_cmp bias
Xota vdd 0 sumn sump outp outn outp outn vcm ib_ota vdd ota_core
Xfb vdd 0 inp inn sump sumn outp outn vdd 0 vdd feedback
Rsp vcm inp 50
Rsn vcm inn 50
Rloadp outp vcm 10k
Rloadn outn vcm 10k
.control
set num_threads=1
op
[join $probes \n]
.endc
.end"
close $deck
# ngspice writes its model warnings into the folder it runs in
cd $work
set failed [catch {exec ngspice -b op.sp 2>@1} log]
cd $root
if {$failed} {
    puts stderr $log
    error "ngspice failed"
}
foreach {- name quantity value} [regexp -all -inline -line {^@m\.xota\.(\S+)\.msky130_fd_pr__\S+\[(\w+)\] = (\S+)$} $log] {
    set op([string toupper $name],$quantity) $value
}

# SENSE PAIR GM/ID
# The sense gates are driven on their own ports with the outputs held at vcm,
# and gm_s is the change of the diode current over a 5 mV step of both gates.
# Each sense device carries half its tail, so gm/ID = gm_s/I(MSA1).
set diode "@m.xota.xm11a.msky130_fd_pr__$instance_model(XM11A)"
set top "@m.xota.xmsa1.msky130_fd_pr__$instance_model(XMSA1)"
set sense_rows {}
foreach {corner section temperature supply} {tt tt 27 1.8 ss_cold ss -20 1.62} {
    set corner_name($corner) "$corner ($supply V, $temperature C)"
    set deck [open $work/sense_$corner.sp w]
    puts $deck "* CMFB sense pair gm/ID for doc/amplifier_op.rst
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section
.include $root/build/netlist/bias.spice
.include $root/build/netlist/ota_core.spice
.temp $temperature
Vdd vdd 0 $supply
Vcm vcm 0 0.9
Iref iref 0 10u
Xbias vdd 0 iref ib_ota ib_ref ib_cmp bias
Xota vdd 0 vcm vcm outp outn sense sense vcm ib_ota vdd ota_core
Vop outp 0 0.9
Von outn 0 0.9
Vsense sense 0 0.9
.control
set num_threads=1
op
let diode = $diode\[id\]
let device = $top\[id\]
alter Vsense dc = 0.905
op
let gm = $parts_of(XM11)*($diode\[id\] - op1.diode)/0.005
let ratio = gm/op1.device
echo \"sense_gmid = \$&ratio\"
.endc
.end"
    close $deck
    cd $work
    set failed [catch {exec ngspice -b sense_$corner.sp 2>@1} log]
    cd $root
    if {$failed || ![regexp -line {^sense_gmid = (\S+)$} $log -> gmid]} {
        puts stderr $log
        error "no sense gm/ID at $corner"
    }
    lappend sense_rows $corner $gmid
}

# TABLE
set out [open doc/amplifier_op.rst w]
puts $out ".. Generated by scripts/op_table.tcl from the schematic netlists; do not edit.

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - ID (uA)
     - gm/ID (1/V)
     - VGS (V)
     - VDS (V)
     - VDSAT (V)"
foreach {label role instance} $rows {
    regsub {[A-Z]$} $instance {} group
    if {[regexp {^XMS|^XMR} $instance]} {
        set group $instance
    }
    foreach quantity {id gm vgs vds vdsat} {
        if {![info exists op($instance,$quantity)]} {
            error "ngspice printed no $quantity for $instance"
        }
    }
    set id [expr {abs($op($instance,id))}]
    set total [expr {$id*$parts_of($group)}]
    puts $out "   * - $label $role
     - $model_of($group), [format %g $width_of($group)]/[format %g $length_of($group)]
     - [format %.1f [expr {1e6*$total}]]
     - [format %.1f [expr {$op($instance,gm)/$id}]]
     - [format %.3f [expr {abs($op($instance,vgs))}]]
     - [format %.3f [expr {abs($op($instance,vds))}]]
     - [format %.3f [expr {abs($op($instance,vdsat))}]]"
}
puts $out "
.. list-table::
   :header-rows: 1

   * - Sense pair
     - gm/ID (1/V)
     - 1.13/(gm/ID) (V)"
foreach {corner gmid} $sense_rows {
    puts $out "   * - $corner_name($corner)
     - [format %.2f $gmid]
     - [format %.3f [expr {1.13/$gmid}]]"
}
close $out
puts "op_table: wrote doc/amplifier_op.rst"
