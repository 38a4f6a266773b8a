# DEVICE SIZES
# type, finger width, length, fingers, dummy fingers left and right (width = finger width x fingers).
# A device taller than 28 um is split into units no wider than 28 um, so that
# every diffusion lies within 15 um of its guard ring (LU.2, LU.3).
array set size {
    Q      {nfet_01v8_lvt 17.5   4     16 0 0}
    QD     {nfet_01v8_lvt 17.5   4      0 2 0}
    M3     {nfet_01v8     25.625 4      8 1 1}
    M4     {nfet_01v8     20     4      4 1 1}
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
    M44    {pfet_01v8_lvt 100    1      4 1 1}
    M11L   {pfet_01v8_lvt 83.75  1.25   8 1 0}
    M11    {pfet_01v8_lvt 83.75  1.25   8 0 0}
    M11R   {pfet_01v8_lvt 83.75  1.25   8 0 1}
    M46    {pfet_01v8_lvt 62.5   1.25   4 0 0}
    M47    {pfet_01v8_lvt 75     1      2 0 0}
    M17    {nfet_01v8     26.667 4      6 1 1}
    S6     {nfet_03v3_nvt 16.8   0.9   12 0 0}
    S5     {nfet_03v3_nvt 16.8   0.9    5 0 0}
    SD     {nfet_03v3_nvt 16.8   0.9    0 2 0}
    M49    {pfet_01v8_lvt 7.5    0.35   4 0 0}
    MC     {nfet_01v8_lvt 25     0.5    4 0 0}
    MD     {nfet_01v8_lvt 1      8      1 0 0}
    MP     {pfet_01v8_lvt 62.5   1.25   1 0 0}
    KP     {nfet_03v3_nvt 0.42   0.9    1 0 0}
    KH     {pfet_01v8_lvt 7.15   1      2 0 0}
    KS     {nfet_01v8     10     4      1 0 0}
}
set cap_side 27          ;# C1, C2
set cap2_side 24.6       ;# C3, C4
set rz_length 3.135      ;# R1 to R4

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

# A via's centre is put on the 5 nm grid first. Rounding its two edges on
# their own can lose a step on one side, and a via1 0.255 um wide has no room
# for its cut in the GDS.
proc on_grid {value} {
    expr {round($value*200.0)/200.0}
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
    set x [on_grid $x]
    set y [on_grid $y]
    wire m1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pad m2 $net $x $y 0.16
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {net x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    pad m2 $net $x $y 0.185
    pad m3 $net $x $y 0.2
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {net x y} {
    set x [on_grid $x]
    set y [on_grid $y]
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

# via2 at (x1, y1), m3 to the m4 level, m4 across, m3 to a via2 at (x2, y2)
proc hop {net x1 y1 x2 y2 level} {
    via2 $net $x1 $y1
    vwire m3 $net $x1 $y1 $level
    via3 $net $x1 $level
    hwire m4 $net $x1 $x2 $level
    via3 $net $x2 $level
    vwire m3 $net $x2 $level $y2
    via2 $net $x2 $y2
}

# via1 on column k at height y, m2 sideways by dx; returns the end
proc column_tap {name k net y {dx 0.6}} {
    set x [col $name $k]
    via1 $net $x $y
    hwire m2 $net $x [expr {$x + $dx}] $y
    expr {$x + $dx}
}

# via1 on the gate contact of finger f, m2 sideways by dx; returns the end
proc gate_via {name f net side {dx 0.6}} {
    set x [finger $name $f]
    set y [pad_y $name $side]
    via1 $net $x $y
    hwire m2 $net $x [expr {$x + $dx}] $y
    expr {$x + $dx}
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
# cascodes, and the long fixed loads with Cc beside them and the 14 dB Cc
# over them. m2 runs across and m3 runs up; the channels between the bands
# hold m2 tracks.
set root [file dirname [file dirname [file normalize [info script]]]]
cellname create ota_core
load ota_core
snap internal
set gap 0.5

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
#
# Each stack of eleven is cut after its fifth device. The lower row holds
# the six-device halves, sense A and reference A sharing ta, reference B and
# sense B sharing tb. The upper row holds the five-device halves in the
# mirror order, each placed at 6/5 of its other half's distance from the
# centre on the other side, so all four stacks have one centroid.
set stack_pitch [expr {[lindex $size(S5) 2] + 0.29}]
set half_gap [expr {([span S6] + 0.3)/2.0}]
set upper_near [expr {1.2*($half_gap - 3*$stack_pitch)}]
set upper_far [expr {1.2*($half_gap + 3*$stack_pitch)}]

# The quad, the sinks and Rz keep the places that they had beside one row of
# 44 stack fingers with two dummies a side, over their channel drops. The
# stacks sit 3.65 um left of the middle of that room, where their dcm and
# dref drops clear the s1n and cn drops of band 2.
set stack_room [expr {44*$stack_pitch + 0.29 + 2*$outer(nfet_03v3_nvt) + 2*[span SD]}]
set quad_span [expr {[span Q] + 2*[span QD]}]
set left [expr {-($quad_span + 1.0 + $stack_room)/2.0}]
set upper3 [expr {$base3 + [height Q] + 0.1}]
foreach {row base} [list 0 $base3 1 $upper3] {
    device XQD${row}L QD [expr {$left + [span QD]/2.0}] $base
    device XQ$row Q [expr {[g XQD${row}L x2] + [span Q]/2.0}] $base
    device XQD${row}R QD [expr {[g XQ$row x2] + [span QD]/2.0}] $base
}
set stack_x [expr {[g XQD0R x2] + 1.0 + $stack_room/2.0 - 3.65}]
device XS6L S6 [expr {$stack_x - $half_gap}] $base3
device XS6R S6 [expr {$stack_x + $half_gap}] $base3
device XSD0L SD [expr {[g XS6L x1] - [span SD]/2.0}] $base3
device XSD0R SD [expr {[g XS6R x2] + [span SD]/2.0}] $base3
foreach {name offset} [list XSB5 -$upper_far XRB5 -$upper_near XRA5 $upper_near XSA5 $upper_far] {
    device $name S5 [expr {$stack_x + $offset}] $upper3
}
device XSD1L SD [expr {[g XSB5 x1] - [span SD]/2.0}] $upper3
device XSD1R SD [expr {[g XSA5 x2] + [span SD]/2.0}] $upper3
device XM15 M15 [expr {$left - $gap - [span M15]/2.0}] $base3
device XM16 M15 [expr {-$left + $gap + [span M15]/2.0}] $base3
# The input cascodes and their bias diode fill the gap between the stacks
# and M16.
set gap_x [expr {([g XSD1R x2] + [g XM16 x1])/2.0}]
device XM51 MC [expr {$gap_x - ([span MC] + 0.5)/2.0}] $base3
device XM52 MC [expr {$gap_x + ([span MC] + 0.5)/2.0}] $base3
device XM53 MD $gap_x [expr {[g XM51 top] + 0.3}]
set rz_y [expr {$base3 + 4.215}]
foreach {name side} {XR1 -1 XR2 1 XR3 -1 XR4 1} {
    set x [expr {$side*([g XM16 x2] + 1.5 + 1.48)}]
    if {$name in {XR3 XR4}} {set x [expr {$x + $side*3.37}]} ;# Rz2 outside Rz
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $rz_length \
        guard 1 full_metal 1 viagb 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $rz_y]
    identify $name
    set rz($name) $x
}
set top3 [band_top {XQ1 XM15 XM16}]
set ch32 {{outp outn} s1p s1n {cp cn} dcm dref rep pcas x1p x1n ncas}
set base2 [expr {[channel ch32 [expr {$top3 + 1.0}] $ch32] + 1.2}]

# BAND 2
centred_row {XM13 M13 XM8A M8A XM8B M8B XM44 M44 XM11A M11L XM11B M11 XM11C M11R XM46 M46 XM47 M47
    XM12C M11L XM12B M11 XM12A M11R XM45 M44 XM9B M8B XM9A M9A XM14 M13} $base2 0.3
device XM54 MP [expr {[g XM14 x2] + 0.3 + [span MP]/2.0}] $base2
set base1 [expr {[band_top {XM13 XM8A XM11A}] + 1.0}]

# BAND 1
# M10 with Cc on either side below, the loads M6 and M7 above.
centred_row {XM10 M10} $base1
set upper1 [expr {[g XM10 top] + 0.6}]
centred_row {XM6 M6 XM7 M7} $upper1
set top1 [band_top {XM6 XM7}]
# a square MIM capacitor of the kit's generator, centred at (x, y)
proc place_mim {name side x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    set ::cap($name) $x
}

set cap_y [expr {$base1 + 14.2}]
foreach {name side} {XC1 -1 XC2 1} {
    set x [expr {$side*84.0}]
    place_mim $name $cap_side $x $cap_y
    set plate [expr {$side < 0 ? "zp" : "zn"}]
    lappend shapes [list m3 $plate [expr {$x - 14.43}] [expr {$cap_y - 13.7}] [expr {$x + 14.43}] [expr {$cap_y + 13.7}]]
}

# The 14 dB Cc sits over M10, between the pfix drop on the centre line and
# the s1p and s1n drops. Its switches sit on top of M11A and M12A.
set s1_drop [expr {[col XM7 [lindex [drains XM7] 1]] - 0.6}]
foreach {name side} {XC3 -1 XC4 1} {
    set x [expr {$side*$s1_drop/2.0}]
    place_mim $name $cap2_side $x $cap_y
    set plate [expr {$side < 0 ? "z2p" : "z2n"}]
    set top [expr {$side < 0 ? "wp" : "wn"}]
    set half [expr {$cap2_side/2.0}]
    lappend shapes [list m3 $plate [expr {$x - $half - 0.93}] [expr {$cap_y - $half - 0.2}] [expr {$x + $half + 0.93}] [expr {$cap_y + $half + 0.2}]]
    lappend shapes [list m4 $top [expr {$x - $half - 0.535}] [expr {$cap_y - $half - 0.14}] [expr {$x + $half + 0.91}] [expr {$cap_y + $half + 0.14}]]
}
foreach {name under side} {XM49 XM11A -1 XM50 XM12A 1} {
    device $name M49 [expr {$side*($s1_drop + 3.67)}] [expr {[g $under top] + 0.275}]
}

# BAND 0
# The plate keepers sit above band 1, outside the n-well, each over its
# capacitor. The hold replica M57 takes the free end of the load row and its
# sink M58 sits above it.
device XM57 KH [expr {[g XM6 x1] - 0.3 - [span KH]/2.0}] $upper1
set base0 [expr {$top1 + 2.0}]
device XM55 KP $cap(XC3) $base0
device XM56 KP $cap(XC4) $base0
device XM58 KS [g XM57 x] $base0
set top0 [band_top {XM55 XM56 XM58}]
channel ch0 [expr {$top0 + 1.0}] {lowgain_n hold {ib wp wn}}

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

# Band 0 lies above the vdd spines, so its vss rail comes up from band 3
# outside the right spine, and ib comes up from ch43 outside the left one.
set outside [expr {$edge + 1.0}]
hwire m2 vss -$edge $outside $base0
hwire m2 vss $edge $outside $upper3
via2 vss $outside $upper3
via2 vss $outside $base0
vwire m3 vss $outside $upper3 $base0
point ib ch43 -$outside $base0 0
point ib ch0 -$outside $base0 0
foreach x [list -$edge $edge] {
    vwire m3 vdd $x [expr {$base2 - 0.5}] [expr {$upper1 + 0.5}]
    vwire m3 vss $x [expr {$base4 - 0.5}] [expr {$upper3 + 0.5}]
}
# The switches' rings lie in the band's n-well and are not tied on their own.
foreach name [array names geo] {
    if {$name in {XM49 XM50}} continue
    ring_tie $name [expr {[g $name type] eq "pfet_01v8_lvt" ? "vdd" : "vss"}]
}
foreach name {XR1 XR2 XR3 XR4} {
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
column_point XM45 6 cn ch32 -0.6
drain_point XM45 0 s1n ch32 -0.6
gate_point XM45 4 pcas ch32 -0.6
drain_point XM9B 0 cn ch32 -0.6
gate_point XM9B 3 dcm ch32 -0.6
drain_point XM9A 1 cn ch32 -0.6
drain_point XM14 end outn ch32 -0.6
gate_point XM14 7 s1n ch32 -0.6
# A single finger has its drain on column 1, outside the usual lists.
strap XM54 {0} [row_y XM54 1.0] vdd
to_rail XM54 vdd
gate_bar XM54 0 0 rep
gate_point XM54 0 rep ch32
via1 ncas [col XM54 1] [row_y XM54 3.0]
column_point XM54 1 ncas ch32 0.6 3.0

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
    strap $name $columns(A) [row_y $name 2.5] x1p
    strap $name $columns(B) [row_y $name 4.0] x1n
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
point x1p ch32 [expr {$centre - 18.0}] [row_y XQ0 2.5]
via2 x1p [expr {$centre - 18.0}] [row_y XQ1 2.5]
point x1n ch32 [expr {$centre + 16.0}] [row_y XQ0 4.0]
via2 x1n [expr {$centre + 16.0}] [row_y XQ1 4.0]
point tail ch43 [expr {$centre + 4.0}] [row_y XQ1 1.0]
via2 tail [expr {$centre + 4.0}] [row_y XQ0 1.0]
set inp_x [expr {$centre - 10.0}]
set inn_x [expr {$centre + 10.0}]
lane inp $inp_x [list [pad_y XQ0 top] [pad_y XQ1 top]]
lane inn $inn_x [list [pad_y XQ0 bottom] [pad_y XQ1 bottom]]
foreach name {XQD0L XQD0R XQD1L XQD1R XSD0L XSD0R XSD1L XSD1R} {
    strap $name [sources $name] [row_y $name 1.0] vss
    to_rail $name vss
}

foreach {name drain index dx gate_finger} {XM15 outp 3 0.6 5 XM16 outn 0 -0.6 4} {
    simple $name ib vss $drain
    to_rail $name vss
    drain_point $name $index $drain ch32 $dx
    gate_point $name $gate_finger ib ch43 $dx
}

# INPUT CASCODES
# Each cascode takes its source from its own quad drain track and gives its
# drain to the stage-1 output track. The gates are joined in m1 and rise to
# the bias diode above them, whose drain also leaves for M54.
foreach {name source drain} {XM51 x1p s1p XM52 x1n s1n} {
    simple $name ncas $source $drain
}
column_point XM51 0 x1p ch32 -0.6
drain_point XM51 1 s1p ch32 0.6
drain_point XM52 0 s1n ch32 -0.6
column_point XM52 4 x1n ch32 0.6
join_bars ncas {XM51 XM52}
set cascode_gate_y [pad_y XM51 top]
set diode_y [row_y XM53 0.5]
via1 ncas $gap_x $cascode_gate_y
vwire m2 ncas $gap_x $cascode_gate_y $diode_y 0.32
gate_bar XM53 0 0 ncas
via1 ncas [col XM53 0] $diode_y
hwire m2 ncas [col XM53 0] $gap_x $diode_y
via1 ncas $gap_x [pad_y XM53 top]
vwire m2 ncas $gap_x $diode_y [pad_y XM53 top] 0.32
set ncas_x [expr {$gap_x - 2.4}]
via2 ncas $ncas_x $diode_y
point ncas ch32 $ncas_x $diode_y 0
via1 tail [col XM53 1] $diode_y
set tail_x [expr {$gap_x + 3.0}]
hwire m2 tail $tail_x [col XM53 1] $diode_y
point tail ch43 $tail_x $diode_y

# Rz from the output (upper end) to the lower plate of Cc (lower end)
foreach {rname cname out z side} {XR1 XC1 outp zp -1 XR2 XC2 outn zn 1} {
    set x $rz($rname)
    set upper [stack $out $x [expr {$rz_y + 2.5675}] [expr {$side*0.6}]]
    point $out ch32 $upper [expr {$rz_y + 2.5675}] 0
    set lower [stack $z $x [expr {$rz_y - 2.5675}] [expr {-$side*0.6}]]
    vwire m3 $z $lower [expr {$rz_y - 2.5675}] [expr {$cap_y - 13.2}]
    set rz_out($rname) $upper
}

# 14 DB CC
# Each switch takes s1p (s1n) from the load's drain drop beside it. Its
# drain climbs in m3 and crosses to the top plate of C3 (C4) in m4 under
# band 1. The lower plate comes down in m3 and runs out in m4 to the drop
# from Rz2 at the edge. The gates share one m2 track.
set plate_y [expr {$base1 - 0.45}]
set gate_y [expr {$base1 - 1.35}]
set rz2_y [expr {$base1 - 2.15}]
foreach {sw cname rname s1 w z out side} {XM49 XC3 XR3 s1p wp z2p outp -1 XM50 XC4 XR4 s1n wn z2n outn 1} {
    set drop [expr {$side*$s1_drop}]
    lassign [strap $sw [sources $sw] [row_y $sw 1.0] $s1] low high
    hwire m2 $s1 [expr {$side < 0 ? $high : $low}] $drop [row_y $sw 1.0]
    via2 $s1 $drop [row_y $sw 1.0]
    lassign [strap $sw [drains $sw] [row_y $sw 3.0] $w] low high
    set riser [expr {$drop - $side*1.17}]
    hwire m2 $w [expr {$side < 0 ? $high : $low}] $riser [row_y $sw 3.0]
    via2 $w $riser [row_y $sw 3.0]
    vwire m3 $w $riser [row_y $sw 3.0] $plate_y
    via3 $w $riser $plate_y
    set inside [expr {$cap($cname) + $side*10.3}]
    hwire m4 $w $riser $inside $plate_y
    vwire m4 $w $inside $plate_y [expr {$cap_y - 10.0}]
    pad m4 $w $inside $plate_y 0.23

    set stub [expr {$cap($cname) + $side*12.0}]
    vwire m3 $z $stub $rz2_y [expr {$cap_y - 12.0}]
    via3 $z $stub $rz2_y
    set x $rz($rname)
    set upper [stack $out $x [expr {$rz_y + 2.5675}] [expr {$side*0.6}]]
    point $out ch32 $upper [expr {$rz_y + 2.5675}] 0
    set lower [stack $z $x [expr {$rz_y - 2.5675}] [expr {-$side*0.6}]]
    vwire m3 $z $lower [expr {$rz_y - 2.5675}] $rz2_y
    via3 $z $lower $rz2_y
    hwire m4 $z $lower $stub $rz2_y

    gate_bar $sw 0 3 lowgain_n
    gate_bar $sw 0 3 lowgain_n bottom
    set x [finger $sw 1]
    via1 lowgain_n $x [pad_y $sw top]
    vwire m2 lowgain_n $x [pad_y $sw top] $gate_y 0.32
    lappend gate_ends $x
}
hwire m2 lowgain_n {*}$gate_ends $gate_y
set lowgain_x -3.0
via2 lowgain_n $lowgain_x $gate_y
vwire m3 lowgain_n $lowgain_x $gate_y [expr {$gate_y + 0.8}]
point lowgain_n ch0 $lowgain_x [expr {$gate_y + 0.8}] 0

# PLATE KEEPERS
# Each top plate rises in m4 from its capacitor to the keepers' channel.
# The keepers' single fingers are 0.42 um wide, so their source and drain
# are taken inside the diffusion and led outwards.
foreach {name cname plate} {XM55 XC3 wp XM56 XC4 wn} {
    set level $track(ch0,$plate)
    set riser [expr {$cap($cname) - 2.0}]
    vwire m4 $plate $riser [expr {$cap_y + 8.0}] [expr {$level + 0.23}] 0.46
    via3 $plate $riser $level
    pad m3 $plate $riser $level 0.25
    point $plate ch0 $riser $level 0
    set y [row_y $name 0.21]
    via1 hold [col $name 0] $y
    column_point $name 0 hold ch0 -1.0 0.21
    via1 $plate [col $name 1] $y
    column_point $name 1 $plate ch0 1.0 0.21
    gate_bar $name 0 0 lowgain_n
    gate_point $name 0 lowgain_n ch0 -0.6
}

# Hold replica and its sink
simple XM57 hold vdd hold
to_rail XM57 vdd
diode XM57 hold
drain_point XM57 0 hold ch0 0.6
strap XM58 {0} [row_y XM58 1.0] vss
to_rail XM58 vss
gate_bar XM58 0 0 ib
gate_point XM58 0 ib ch0 -0.6
via1 hold [col XM58 1] [row_y XM58 3.0]
column_point XM58 1 hold ch0 0.6 3.0

# Stack ends: ta and tb in the lower row, dcm and dref in the upper one
set stack_w [lindex $size(S6) 1]
set stack_top [expr {$stack_w - 1.0}]
foreach {name k net channel dx y} [list XS6L 6 ta ch43 0.6 1.0 XS6R 6 tb ch43 -0.6 1.0 \
        XSB5 0 dcm ch32 0.6 $stack_top XSA5 5 dcm ch32 -0.6 $stack_top \
        XRB5 0 dref ch32 0.6 $stack_top XRA5 5 dref ch32 -0.6 $stack_top] {
    via1 $net [col $name $k] [row_y $name $y]
    column_point $name $k $net $channel $dx $y
}

# Halves joined at their cut, each through its own m4 level
set low_y [row_bottom XS6L]
set high_y [row_y XSB5 0.75]
foreach {net low k_low dx_low high k_high dx_high level} {
    a5  XS6L  0   0.6 XSA5 0  0.6 14.9
    b5  XS6R 12 -0.6 XSB5 5 -0.6 14.1
    ar5 XS6L  12  0.6 XRA5 0  0.6 13.3
    br5 XS6R 0  -0.6 XRB5 5 -0.6 12.5
} {
    set level [expr {$low_y + $level}]
    set from [column_tap $low $k_low $net [expr {$level - 0.8}] $dx_low]
    set to [column_tap $high $k_high $net $high_y $dx_high]
    hop $net $from [expr {$level - 0.8}] $to $high_y $level
}

# Gates: the lower row from its upper contacts, the upper row from its lower ones
foreach {name first last net side} {
    XS6L 0 5 sensep top XS6L 6 11 vcm top XS6R 0 5 vcm top XS6R 6 11 sensen top
    XSB5 0 4 sensen bottom XRB5 0 4 vcm bottom XRA5 0 4 vcm bottom XSA5 0 4 sensep bottom
} {
    gate_bar $name $first $last $net $side
}
set gate_low [pad_y XS6L top]
set gate_high [pad_y XSB5 bottom]
set sensep_x [gate_via XSA5 2 sensep bottom -0.6]
hop sensep [gate_via XS6L 3 sensep top] $gate_low $sensep_x $gate_high [expr {$gate_low + 0.7}]
set sensen_x [gate_via XSB5 2 sensen bottom 0.6]
hop sensen [gate_via XS6R 8 sensen top -0.6] $gate_low $sensen_x $gate_high [expr {$gate_low + 1.5}]

# vcm joins the four inner groups below the upper row's vss rail in m2,
# and the upper row comes down to it in m3.
set vcm_y [expr {$gate_low + 0.7}]
foreach {low f_low high f_high side} {XS6L 8 XRB5 2 -1 XS6R 3 XRA5 2 1} {
    set a [finger $low $f_low]
    via1 vcm $a $gate_low
    vwire m2 vcm $a $gate_low $vcm_y 0.32
    lappend vcm_join $a
    set b [gate_via $high $f_high vcm bottom [expr {-$side*0.6}]]
    via2 vcm $b $gate_high
    vwire m3 vcm $b $vcm_y $gate_high
    via2 vcm $b $vcm_y
    lappend vcm_join $b
}
hwire m2 vcm [tcl::mathfunc::min {*}$vcm_join] [tcl::mathfunc::max {*}$vcm_join] $vcm_y
set vcm_x [gate_point XS6R 2 vcm ch43]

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
drain_point XM3 0 tail ch43 -0.6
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
label_port sensep m3 $sensep_x [expr {$gate_high - 0.4}]
label_port sensen m3 $sensen_x [expr {$gate_high - 0.4}]
label_port vcm m3 $vcm_x [expr {$gate_low - 2.0}]
label_port ib m3 $ib_x [expr {$track(ch43,ib) - 1.0}]
label_port lowgain_n m3 $lowgain_x [expr {$gate_y + 0.5}]

# CENTROIDS
# Mean of the finger centres of each matched group, for the layout notes
proc centroid {label items} {
    set sx 0.0
    set sy 0.0
    set n 0
    foreach {name fingers} $items {
        set y [expr {[row_bottom $name] + [g $name w]/2.0}]
        foreach f $fingers {
            set sx [expr {$sx + [finger $name $f]}]
            set sy [expr {$sy + $y}]
            incr n
        }
    }
    puts [format "centroid %-4s x %8.3f y %8.3f" $label [expr {$sx/$n}] [expr {$sy/$n}]]
}

proc fingers {name {first 0} {last ""}} {
    if {$last eq ""} {lassign [real_fingers $name] first last}
    set list {}
    for {set f $first} {$f <= $last} {incr f} {lappend list $f}
    return $list
}

foreach {label device} {M1 A M2 B} {
    set items {}
    foreach row {0 1} {
        set list {}
        foreach f [fingers XQ$row] {
            if {[lindex $pattern $row [expr {$f/2}]] eq $device} {lappend list $f}
        }
        lappend items XQ$row $list
    }
    centroid $label $items
}
centroid SA [list XS6L [fingers XS6L 0 5] XSA5 [fingers XSA5]]
centroid RA [list XS6L [fingers XS6L 6 11] XRA5 [fingers XRA5]]
centroid RB [list XS6R [fingers XS6R 0 5] XRB5 [fingers XRB5]]
centroid SB [list XS6R [fingers XS6R 6 11] XSB5 [fingers XSB5]]
foreach {label names} {
    M6 XM6 M7 XM7 M8 {XM8A XM8B} M9 {XM9A XM9B} M44 XM44 M45 XM45
    M11 {XM11A XM11B XM11C} M12 {XM12A XM12B XM12C} M13 XM13 M14 XM14
    M15 XM15 M16 XM16 M17 XM17 M18 XM18 M49 XM49 M50 XM50
    M51 XM51 M52 XM52 M55 XM55 M56 XM56
} {
    set items {}
    foreach name $names {lappend items $name [fingers $name]}
    centroid $label $items
}
foreach name {XC1 XC2 XC3 XC4} {
    puts [format "centre   %-4s x %8.3f y %8.3f" [string range $name 1 end] $cap($name) $cap_y]
}
foreach name {XR1 XR2 XR3 XR4} {
    puts [format "centre   %-4s x %8.3f y %8.3f" [string range $name 1 end] $rz($name) $rz_y]
}

check_shorts
file mkdir $root/build/layout
select top cell
puts "ota_core: [format %.1f [expr {2*$outside}]] um x [format %.1f [expr {$track(ch0,ib) + 0.5}]] um"
gds write $root/build/layout/ota_core.gds
