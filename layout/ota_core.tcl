# DEVICE SIZES
# type, finger width, length, fingers, dummy fingers left and right (width = finger width x fingers).
# A device taller than 28 um is split into units no wider than 28 um, so that
# every diffusion lies within 15 um of its guard ring (LU.2, LU.3).
array set size {
    Q      {nfet_01v8_lvt 17.5   4     16 0 0}
    QD     {nfet_01v8_lvt 17.5   4      0 2 0}
    M3     {nfet_01v8     25     4      8 1 1}
    M4     {nfet_01v8     10     4      2 1 1}
    M5     {nfet_01v8     20     4      2 1 1}
    M43    {nfet_01v8_lvt 19.333 4      6 0 0}
    M48    {nfet_01v8     10     4      2 1 1}
    M6     {pfet_01v8_lvt 20.667 12     6 1 0}
    M7     {pfet_01v8_lvt 20.667 12     6 0 1}
    M10    {pfet_01v8_lvt 24     12    10 0 0}
    M13    {pfet_01v8_lvt 100    1     10 1 1}
    M15    {nfet_01v8     37.75  1      8 1 1}
    M8A    {pfet_01v8_lvt 83.75  1.25   6 1 0}
    M8B    {pfet_01v8_lvt 83.75  1.25   6 0 0}
    M9A    {pfet_01v8_lvt 83.75  1.25   6 0 1}
    M44    {pfet_01v8_lvt 100    0.5    4 0 0}
    M11    {pfet_01v8_lvt 83.75  1.25   8 0 0}
    M46    {pfet_01v8_lvt 62.5   1.25   4 0 0}
    M47    {pfet_01v8_lvt 50     0.5    2 0 0}
    M17    {nfet_01v8     26.667 4      6 1 1}
    stack  {nfet_03v3_nvt 16.8   0.9   11 0 0}
    SD     {nfet_03v3_nvt 16.8   0.9    0 2 0}
}
set cap_side 27          ;# C1, C2
set rz_length 3.135      ;# R1, R2

# GENERATOR GEOMETRY
# Measured on the kit's generators: gate contact row above the diffusion,
# guard ring centre below it, ring centre beside it, outer edge beside it.
array set gate_pad  {nfet_01v8 0.275 nfet_01v8_lvt 0.275 pfet_01v8_lvt 0.32 nfet_03v3_nvt 0.275}
array set ring_low  {nfet_01v8 0.785 nfet_01v8_lvt 0.785 pfet_01v8_lvt 0.83 nfet_03v3_nvt 0.965}
array set ring_side {nfet_01v8 0.425 nfet_01v8_lvt 0.425 pfet_01v8_lvt 0.425 nfet_03v3_nvt 0.525}
array set outer     {nfet_01v8 0.65  nfet_01v8_lvt 0.65  pfet_01v8_lvt 0.7   nfet_03v3_nvt 0.87}

# DRAWING HELPERS
# Every wire and via pad is kept with its net, so that a short between two
# nets on one layer stops the script before Magic writes anything.
set shapes {}
set spacing(m1) 0.14
set spacing(m2) 0.14
set spacing(m3) 0.3
set spacing(m4) 0.3

proc grid {value} {
    format %.3fum [expr {round($value*200.0)/200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    if {[info exists ::spacing($layer)]} {
        lappend ::shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
}

proc hwire {layer net x1 x2 y {width 0.32}} {
    set half [expr {$width/2.0}]
    wire $layer $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer net x y1 y2 {width 0.4}} {
    set half [expr {$width/2.0}]
    wire $layer $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer net x y half} {
    wire $layer $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The pads give the cut 0.085 um of m1 on two sides and of m2 on all four.
proc via1 {net x y} {
    wire m1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pad m2 $net $x $y 0.16
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {net x y} {
    pad m2 $net $x $y 0.185
    pad m3 $net $x $y 0.2
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {net x y} {
    pad m3 $net $x $y 0.23
    pad m4 $net $x $y 0.23
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 to m3 at one point, the via2 set beside the via1
proc stack {net x y {dx 0.6}} {
    via1 $net $x $y
    hwire m2 $net $x [expr {$x + $dx}] $y
    via2 $net [expr {$x + $dx}] $y
    return [expr {$x + $dx}]
}

proc check_shorts {} {
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax1 ay1 ax2 ay2
        set space $::spacing($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other net2 bx1 by1 bx2 by2
            if {$other ne $layer || $net2 eq $net} continue
            if {$bx1 < $ax2 + $space && $ax1 < $bx2 + $space && $by1 < $ay2 + $space && $ay1 < $by2 + $space} {
                error "$layer: $net ($ax1 $ay1 $ax2 $ay2) too near $net2 ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
}

# DEVICES
# A device is placed by its guard ring's lower edge (base) and its centre x.
proc span {key} {
    lassign $::size($key) type w l nf left right
    set fingers [expr {$nf + $left + $right}]
    expr {$fingers*($l + 0.29) + 0.29 + 2*$::outer($type)}
}

proc height {key {rows 1}} {
    lassign $::size($key) type w l
    set gap [expr {2*$::gate_pad($type) + 0.54}]
    expr {2*$::ring_low($type) + $rows*$w + ($rows - 1)*$gap + 2*($::outer($type) - $::ring_side($type))}
}

proc device {name key x base {rows 1}} {
    global geo
    lassign $::size($key) type w l nf left right
    set fingers [expr {$nf + $left + $right}]
    set pitch [expr {$l + 0.29}]
    set gap [expr {2*$::gate_pad($type) + 0.54}]
    set body [expr {$rows*$w + ($rows - 1)*$gap}]
    set centre [expr {$base + $::ring_low($type) + $body/2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $fingers m $rows \
        guard 1 full_metal 1 viagb 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $centre]
    identify $name
    set cols {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend cols [expr {$x - $fingers*$pitch/2.0 + $k*$pitch}]
    }
    set bottoms {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend bottoms [expr {$base + $::ring_low($type) + $r*($w + $gap)}]
    }
    set half [expr {($fingers*$pitch + 0.29)/2.0}]
    set geo($name) [dict create type $type w $w l $l nf $nf left $left right $right \
        fingers $fingers pitch $pitch cols $cols bottoms $bottoms base $base x $x \
        pad $::gate_pad($type) ring [expr {$half + $::ring_side($type)}] \
        x1 [expr {$x - $half - $::outer($type)}] x2 [expr {$x + $half + $::outer($type)}] \
        top [expr {$base + [height $key $rows] - ($::outer($type) - $::ring_side($type))}]]
    tie_dummies $name
    return $geo($name)
}

proc g {name key} {dict get $::geo($name) $key}
proc col {name k} {lindex [g $name cols] $k}
proc finger {name f} {expr {[col $name $f] + [g $name pitch]/2.0}}
proc row_bottom {name {row 0}} {lindex [g $name bottoms] $row}
proc row_y {name offset {row 0}} {expr {[row_bottom $name $row] + $offset}}
proc pad_y {name side {row 0}} {
    if {$side eq "top"} {
        expr {[row_bottom $name $row] + [g $name w] + [g $name pad]}
    } else {
        expr {[row_bottom $name $row] - [g $name pad]}
    }
}

# Source columns are the even ones of the real fingers and every column of
# the dummies, so a dummy has drain, gate and source on the source net.
proc sources {name} {
    set left [g $name left]
    set list {}
    for {set k 0} {$k <= [g $name fingers]} {incr k} {
        set r [expr {$k - $left}]
        if {$r < 0 || $r > [g $name nf] || $r % 2 == 0} {lappend list $k}
    }
    return $list
}

proc drains {name} {
    set left [g $name left]
    set list {}
    for {set k [expr {$left + 1}]} {$k < $left + [g $name nf]} {incr k 2} {lappend list $k}
    return $list
}

# The dummies' gate contacts are joined by an m1 bar and tied down to the
# outer source column.
proc tie_dummies {name} {
    set half [expr {[g $name l]/2.0 - 0.02}]
    set left [g $name left]
    set right [g $name right]
    set fingers [g $name fingers]
    foreach bottom [g $name bottoms] {
        set y [expr {$bottom + [g $name w] + [g $name pad]}]
        set low [expr {$bottom + [g $name w] - 0.4}]
        if {$left > 0} {
            set x [col $name 0]
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {[finger $name [expr {$left - 1}]] + $half}] [expr {$y + 0.115}]
            rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$y + 0.115}]
        }
        if {$right > 0} {
            set x [col $name $fingers]
            rect m1 [expr {[finger $name [expr {$fingers - $right}]] - $half}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
            rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [expr {$y + 0.115}]
        }
    }
}

# via1 on each listed column at height y, joined by an m2 track
proc strap {name columns y net} {
    set xs {}
    foreach k $columns {
        set x [col $name $k]
        via1 $net $x $y
        lappend xs $x
    }
    hwire m2 $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# m1 bar over the gate contacts of fingers first to last
proc gate_bar {name first last net {side top} {row 0}} {
    set half [expr {[g $name l]/2.0 - 0.02}]
    set y [pad_y $name $side $row]
    hwire m1 $net [expr {[finger $name $first] - $half}] [expr {[finger $name $last] + $half}] $y 0.23
    return $y
}

proc real_fingers {name} {
    list [g $name left] [expr {[g $name left] + [g $name nf] - 1}]
}

# via1 along the bottom of the guard ring, onto the band's m2 rail
proc ring_tie {name net} {
    set x [g $name x]
    set reach [expr {[g $name ring] - 0.4}]
    set steps [expr {max(1, int(2*$reach/8.0))}]
    for {set i 0} {$i <= $steps} {incr i} {
        via1 $net [expr {$x - $reach + 2*$reach*$i/$steps}] [g $name base]
    }
}

# A whole device on the usual tracks: sources low, drains above them, gate bar on top.
proc simple {name gate source drain {source_y 1.0} {drain_y 3.0}} {
    set s [strap $name [sources $name] [row_y $name $source_y] $source]
    set d [strap $name [drains $name] [row_y $name $drain_y] $drain]
    lassign [real_fingers $name] first last
    gate_bar $name $first $last $gate
    list $s $d
}

# drain track joined to the gate bar beside the first drain column, for a diode
proc diode {name net {drain_y 3.0}} {
    set k [lindex [drains $name] 0]
    set x [expr {[col $name $k] + [g $name pitch]/2.0}]
    set y [pad_y $name top]
    hwire m2 $net [col $name $k] $x [row_y $name $drain_y]
    via1 $net $x $y
    vwire m2 $net $x [row_y $name $drain_y] $y 0.32
}

# via1 and via2 onto the gate bar above finger f; returns the m3 point
proc gate_tap {name f net {side top} {row 0} {dx 0.6}} {
    set y [pad_y $name $side $row]
    set x [finger $name $f]
    list [stack $net $x $y $dx] $y
}

# m3 from a via2 at (x, y1) to a via2 at (x, y2)
proc drop {net x y1 y2} {
    via2 $net $x $y1
    via2 $net $x $y2
    vwire m3 $net $x $y1 $y2
}

# m3 at x over a list of heights, with a via2 at each
proc lane {net x ys} {
    foreach y $ys {via2 $net $x $y}
    vwire m3 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc label_port {net layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make
}


# CHANNELS
# A point is a via2 on an m2 track, taken up or down in m3 to its net's
# track in a channel. The tracks are laid out once every point is known.
set points {}
proc point {net channel x y {via 1}} {
    lappend ::points [list $net $channel $x $y $via]
    return $x
}

# Nets grouped in braces share a track, so their spans must not overlap.
proc channel {name bottom nets} {
    set y $bottom
    foreach group $nets {
        foreach net $group {set ::track($name,$net) $y}
        set y [expr {$y + 0.8}]
    }
    return [expr {$y - 0.8}]
}

proc route_channels {} {
    foreach item $::points {
        lassign $item net channel x y via
        if {![info exists ::track($channel,$net)]} {error "$net has no track in $channel"}
        set level $::track($channel,$net)
        if {$via} {via2 $net $x $y}
        via2 $net $x $level
        vwire m3 $net $x $y $level
        lappend reach($channel,$net) $x
    }
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set xs $reach($key)
        hwire m2 $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $::track($channel,$net)
    }
}

# A drain column taken sideways by dx to a via2, then to a channel
proc drain_point {name index net channel {dx 0.6} {y 3.0} {row 0}} {
    set k [lindex [drains $name] $index]
    set x [expr {[col $name $k] + $dx}]
    hwire m2 $net [col $name $k] $x [row_y $name $y $row]
    point $net $channel $x [row_y $name $y $row]
}

proc column_point {name k net channel {dx 0.6} {y 1.0} {row 0}} {
    set x [expr {[col $name $k] + $dx}]
    hwire m2 $net [col $name $k] $x [row_y $name $y $row]
    point $net $channel $x [row_y $name $y $row]
}

proc gate_point {name f net channel {dx 0.6}} {
    lassign [gate_tap $name $f $net top 0 $dx] x y
    point $net $channel $x $y
}

proc band_top {names} {
    set top 0
    foreach name $names {set top [expr {max($top, [g $name top])}]}
    return $top
}

proc to_rail {name net {source_y 1.0}} {
    vwire m2 $net [col $name 0] [g $name base] [row_y $name $source_y] 0.32
}

# Places a row of devices side by side, centred on x = 0.
proc centred_row {items base {gap 0.5}} {
    set total [expr {-$gap}]
    foreach {name key} $items {set total [expr {$total + [span $key] + $gap}]}
    set x [expr {-$total/2.0}]
    foreach {name key} $items {
        set width [span $key]
        device $name $key [expr {$x + $width/2.0}] $base
        set x [expr {$x + $width + $gap}]
    }
}

# FLOORPLAN
# Four bands from the bottom: bias mirrors and CMFB tails, the input quad
# with the CMFB stacks and the sinks, stage 2 with the CMFB loads, diodes and
# cascodes, and the long fixed loads with Cc beside them. m2 runs across and
# m3 runs up; the channels between the bands hold m2 tracks.
set root [file dirname [file dirname [file normalize [info script]]]]
cellname create ota_core
load ota_core
snap internal
set gap 0.5
set devices [lindex $size(stack) 3]
set size(STACK) [lreplace $size(stack) 3 3 [expr {4*$devices}]]

# BAND 4
set base4 0.5
centred_row {XM17 M17 XM43 M43 XM5 M5 XM4 M4 XM48 M48 XM3 M3 XM18 M17} $base4
set top4 [band_top {XM3 XM5 XM43 XM17 XM18}]
set ch43 {ib vcm ta {tb pfix} {fixs pcas} tail}
set base3 [expr {[channel ch43 [expr {$top4 + 1.0}] $ch43] + 1.2}]

# BAND 3
# The quad's two rows are devices of their own, so that a guard ring runs
# between them, and their dummies are separate devices on vss because the
# quad's source is tail. The stacks sit beside the quad.
set quad_span [expr {[span Q] + 2*[span QD]}]
set stack_span [expr {[span STACK] + 2*[span SD]}]
set left [expr {-($quad_span + 1.0 + $stack_span)/2.0}]
set upper3 [expr {$base3 + [height Q] + 0.1}]
foreach {row base} [list 0 $base3 1 $upper3] {
    device XQD${row}L QD [expr {$left + [span QD]/2.0}] $base
    device XQ$row Q [expr {[g XQD${row}L x2] + [span Q]/2.0}] $base
    device XQD${row}R QD [expr {[g XQ$row x2] + [span QD]/2.0}] $base
}
set x [expr {[g XQD0R x2] + 1.0}]
foreach {name key} {XSDL SD XSTACK STACK XSDR SD} {
    device $name $key [expr {$x + [span $key]/2.0}] $base3
    set x [g $name x2]
}
device XM15 M15 [expr {$left - $gap - [span M15]/2.0}] $base3
device XM16 M15 [expr {-$left + $gap + [span M15]/2.0}] $base3
set rz_y [expr {$base3 + 4.215}]
foreach {name side} {XR1 -1 XR2 1} {
    set x [expr {$side*([g XM16 x2] + 1.5 + 1.48)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rz_length \
        guard 1 full_metal 1 viagb 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $rz_y]
    identify $name
    set rz($name) $x
}
set top3 [band_top {XQ1 XM15 XM16}]
set ch32 {{outp outn} s1p s1n {cp cn} dcm {dref rep} pcas}
set base2 [expr {[channel ch32 [expr {$top3 + 1.0}] $ch32] + 1.2}]

# BAND 2
centred_row {XM13 M13 XM8A M8A XM8B M8B XM44 M44 XM11A M11 XM11B M11 XM11C M11 XM46 M46 XM47 M47
    XM12C M11 XM12B M11 XM12A M11 XM45 M44 XM9B M8B XM9A M9A XM14 M13} $base2 0.3
set base1 [expr {[band_top {XM13 XM8A XM11A}] + 1.0}]

# BAND 1
# M10 with Cc on either side below, the loads M6 and M7 above.
centred_row {XM10 M10} $base1
set upper1 [expr {[g XM10 top] + 0.6}]
centred_row {XM6 M6 XM7 M7} $upper1
set top1 [band_top {XM6 XM7}]
set cap_y [expr {$base1 + 14.2}]
foreach {name side} {XC1 -1 XC2 1} {
    set x [expr {$side*84.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $cap_y]
    identify $name
    set cap($name) $x
    set plate [expr {$side < 0 ? "zp" : "zn"}]
    lappend shapes [list m3 $plate [expr {$x - 14.43}] [expr {$cap_y - 13.7}] [expr {$x + 14.43}] [expr {$cap_y + 13.7}]]
}

set edge 0
foreach name [array names geo] {
    set edge [expr {max($edge, -[g $name x1], [g $name x2])}]
}
set edge [expr {$edge + 0.6}]

# SUPPLIES
# Every row of guard rings has an m2 rail along its lower side, and the
# rails meet m3 spines at both edges.
foreach {base net} [list $upper1 vdd $base1 vdd $base2 vdd $upper3 vss $base3 vss $base4 vss] {
    hwire m2 $net -$edge $edge $base
    foreach x [list -$edge $edge] {via2 $net $x $base}
}
foreach x [list -$edge $edge] {
    vwire m3 vdd $x [expr {$base2 - 0.5}] [expr {$upper1 + 0.5}]
    vwire m3 vss $x [expr {$base4 - 0.5}] [expr {$upper3 + 0.5}]
}
foreach name [array names geo] {
    ring_tie $name [expr {[g $name type] eq "pfet_01v8_lvt" ? "vdd" : "vss"}]
}
foreach name {XR1 XR2} {
    foreach dx {-0.8 0.8} {via1 vss [expr {$rz($name) + $dx}] $base3}
}
rect nwell [expr {-$edge + 0.3}] [expr {$base2 - 0.4}] [expr {$edge - 0.3}] [expr {$top1 + 0.1}]

# Joins the gate bars of neighbouring devices in m1.
proc join_bars {net names} {
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set y [pad_y $a top]
        lassign [real_fingers $a] - last
        lassign [real_fingers $b] first
        hwire m1 $net [expr {[finger $a $last] + 0.2}] [expr {[finger $b $first] - 0.2}] $y 0.23
    }
}

# BAND 1 WIRING
foreach {name gate drain} {XM10 pfix pfix XM6 pfix s1p XM7 pfix s1n} {
    simple $name $gate vdd $drain
    to_rail $name vdd
}
diode XM10 pfix
drain_point XM10 2 pfix ch43
foreach {name f dx} {XM6 3 0.6 XM7 3 -0.6} {
    lassign [gate_tap $name $f pfix top 0 $dx] x y
    drop pfix $x $y [row_y XM10 3.0]
}

# Cc top plates come up in m4 and over to the load's drain drop, which
# carries them down to ch32. Their lower plates take Rz.
foreach {cname load net side index} {XC1 XM6 s1p -1 1 XC2 XM7 s1n 1 1} {
    set x [drain_point $load $index $net ch32 [expr {-$side*0.6}]]
    set via_y [expr {$cap_y + 15.5}]
    set riser [expr {$cap($cname) - $side*10.0}]
    wire m4 $net [expr {$riser - 1.0}] [expr {$cap_y + 12.0}] [expr {$riser + 1.0}] [expr {$via_y + 0.23}]
    wire m4 $net [expr {min($riser, $x) - 0.23}] [expr {$via_y - 0.23}] [expr {max($riser, $x) + 0.23}] [expr {$via_y + 0.23}]
    via3 $net $x $via_y
    vwire m3 $net $x [row_y $load 3.0] $via_y
}

# BAND 2 WIRING
foreach {name gate source drain} {
    XM13 s1p vdd outp XM8A dcm vdd cp XM8B dcm vdd cp XM44 pcas cp s1p
    XM11A dcm vdd dcm XM11B dcm vdd dcm XM11C dcm vdd dcm XM46 rep vdd rep XM47 pcas rep pcas
    XM12C dref vdd dref XM12B dref vdd dref XM12A dref vdd dref XM45 pcas cn s1n
    XM9B dcm vdd cn XM9A dcm vdd cn XM14 s1n vdd outn
} {
    simple $name $gate $source $drain
    if {$source eq "vdd"} {to_rail $name vdd}
}
foreach {name net} {XM11A dcm XM11B dcm XM11C dcm XM12A dref XM12B dref XM12C dref XM46 rep XM47 pcas} {
    diode $name $net
}
join_bars dcm {XM8A XM8B}
join_bars dcm {XM11A XM11B XM11C}
join_bars dref {XM12C XM12B XM12A}
join_bars dcm {XM9B XM9A}

drain_point XM13 0 outp ch32
gate_point XM13 4 s1p ch32
drain_point XM8A 1 cp ch32
drain_point XM8B 2 cp ch32
gate_point XM8B 2 dcm ch32
column_point XM44 0 cp ch32
drain_point XM44 1 s1p ch32
gate_point XM44 1 pcas ch32
drain_point XM11A 1 dcm ch32
drain_point XM46 0 rep ch32
column_point XM47 0 rep ch32 -0.6
drain_point XM47 0 pcas ch32
drain_point XM47 0 pcas ch43 1.4
drain_point XM12A 2 dref ch32
column_point XM45 4 cn ch32 0.6
drain_point XM45 0 s1n ch32 -0.6
gate_point XM45 2 pcas ch32 -0.6
drain_point XM9B 0 cn ch32 -0.6
gate_point XM9B 3 dcm ch32 -0.6
drain_point XM9A 1 cn ch32 -0.6
drain_point XM14 end outn ch32 -0.6
gate_point XM14 7 s1n ch32 -0.6

# BAND 3 WIRING
# Drain columns of the quad run A B B A A B B A on the lower row and the
# mirror on the upper one. M1 (A) takes its gates from the upper contacts
# and M2 (B) from the lower ones.
set pattern {{A B B A A B B A} {B A A B B A A B}}
set centre [g XQ0 x]
foreach row {0 1} {
    set name XQ$row
    set columns(A) {}
    set columns(B) {}
    set index 0
    foreach k [drains $name] {
        lappend columns([lindex $pattern $row $index]) $k
        incr index
    }
    strap $name [sources $name] [row_y $name 1.0] tail
    strap $name $columns(A) [row_y $name 2.5] s1p
    strap $name $columns(B) [row_y $name 4.0] s1n
    foreach {side net device} {top inp A bottom inn B} {
        set xs {}
        lassign [real_fingers $name] first last
        for {set f $first} {$f <= $last} {incr f} {
            if {[lindex $pattern $row [expr {($f - $first)/2}]] ne $device} continue
            via1 $net [finger $name $f] [pad_y $name $side]
            lappend xs [finger $name $f]
        }
        hwire m2 $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [pad_y $name $side]
    }
}
point s1p ch32 [expr {$centre - 18.0}] [row_y XQ0 2.5]
via2 s1p [expr {$centre - 18.0}] [row_y XQ1 2.5]
point s1n ch32 [expr {$centre + 16.0}] [row_y XQ0 4.0]
via2 s1n [expr {$centre + 16.0}] [row_y XQ1 4.0]
point tail ch43 [expr {$centre + 4.0}] [row_y XQ1 1.0]
via2 tail [expr {$centre + 4.0}] [row_y XQ0 1.0]
set inp_x [expr {$centre - 10.0}]
set inn_x [expr {$centre + 10.0}]
lane inp $inp_x [list [pad_y XQ0 top] [pad_y XQ1 top]]
lane inn $inn_x [list [pad_y XQ0 bottom] [pad_y XQ1 bottom]]
foreach name {XQD0L XQD0R XQD1L XQD1R XSDL XSDR} {
    strap $name [sources $name] [row_y $name 1.0] vss
    to_rail $name vss
}

foreach {name drain index dx gate_finger} {XM15 outp 3 0.6 5 XM16 outn 0 -0.6 4} {
    simple $name ib vss $drain
    to_rail $name vss
    drain_point $name $index $drain ch32 $dx
    gate_point $name $gate_finger ib ch43 $dx
}

# Rz from the output (upper end) to the lower plate of Cc (lower end)
foreach {rname cname out z side} {XR1 XC1 outp zp -1 XR2 XC2 outn zn 1} {
    set x $rz($rname)
    set upper [stack $out $x [expr {$rz_y + 2.5675}] [expr {$side*0.6}]]
    point $out ch32 $upper [expr {$rz_y + 2.5675}] 0
    set lower [stack $z $x [expr {$rz_y - 2.5675}] [expr {-$side*0.6}]]
    vwire m3 $z $lower [expr {$rz_y - 2.5675}] [expr {$cap_y - 13.2}]
    set rz_out($rname) $upper
}

# The four stacks share one diffusion: sense A, sense B, reference B and
# reference A, so each pair is symmetric about the middle. The shared
# columns carry ta, dcm, tb, dref and ta again.
set stack_w [lindex $size(stack) 1]
foreach {index net channel dx y} [list 0 ta ch43 0.6 1.0 $devices dcm ch32 0.6 [expr {$stack_w - 1.0}] \
        [expr {2*$devices}] tb ch43 0.6 1.0 [expr {3*$devices}] dref ch32 -0.6 [expr {$stack_w - 1.0}] \
        [expr {4*$devices}] ta ch43 -0.6 1.0] {
    via1 $net [col XSTACK $index] [row_y XSTACK $y]
    column_point XSTACK $index $net $channel $dx $y
}
gate_bar XSTACK 0 [expr {$devices - 1}] sensep
gate_bar XSTACK $devices [expr {2*$devices - 1}] sensen
gate_bar XSTACK [expr {2*$devices}] [expr {4*$devices - 1}] vcm
set sense_y [pad_y XSTACK top]
lassign [gate_tap XSTACK [expr {$devices/2 - 1}] sensep] sensep_x
lassign [gate_tap XSTACK [expr {$devices + $devices/2}] sensen] sensen_x
vwire m3 sensep $sensep_x $sense_y [expr {$sense_y + 3.0}]
vwire m3 sensen $sensen_x $sense_y [expr {$sense_y + 3.0}]
set vcm_x [gate_point XSTACK [expr {5*$devices/2}] vcm ch43]

# BAND 4 WIRING
foreach {name gate drain} {XM17 ib ta XM5 ib fixs XM4 ib ib XM48 ib pcas XM3 ib tail XM18 ib tb} {
    simple $name $gate vss $drain
    to_rail $name vss
}
diode XM4 ib
simple XM43 vcm fixs pfix
drain_point XM17 end ta ch43
gate_point XM17 2 ib ch43
column_point XM43 0 fixs ch43
drain_point XM43 0 pfix ch43
gate_point XM43 4 vcm ch43
drain_point XM5 0 fixs ch43
gate_point XM5 1 ib ch43
set ib_x [gate_point XM4 1 ib ch43]
drain_point XM48 0 pcas ch43
gate_point XM48 1 ib ch43
drain_point XM3 0 tail ch43
gate_point XM3 6 ib ch43
drain_point XM18 2 tb ch43
gate_point XM18 5 ib ch43

route_channels

# PORTS
label_port vdd m3 -$edge $base2
label_port vss m3 -$edge $base4
label_port inp m3 $inp_x [expr {[pad_y XQ0 top] + 2.0}]
label_port inn m3 $inn_x [expr {[pad_y XQ0 bottom] + 2.0}]
label_port outp m3 $rz_out(XR1) [expr {$rz_y + 6.0}]
label_port outn m3 $rz_out(XR2) [expr {$rz_y + 6.0}]
label_port sensep m3 $sensep_x [expr {$sense_y + 2.0}]
label_port sensen m3 $sensen_x [expr {$sense_y + 2.0}]
label_port vcm m3 $vcm_x [expr {$sense_y - 2.0}]
label_port ib m3 $ib_x [expr {$track(ch43,ib) - 1.0}]

check_shorts
file mkdir $root/build/layout
select top cell
puts "ota_core: [format %.1f [expr {2*$edge}]] um x [format %.1f [expr {$top1 + 0.5}]] um"
gds write $root/build/layout/ota_core.gds
