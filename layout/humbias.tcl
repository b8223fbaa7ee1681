if {[catch {

source layout/geometry.tcl

# CHILDREN
# The children are read as they are, so that the flow's cells keep every layer of the kit's GDS.
drc off
gds readonly true
set children {
    humbias_array   build/layout/humbias_array.gds
    humbias_startup build/layout/humbias_startup.gds
    humbias_tcomp   build/layout/humbias_tcomp.gds
    humbias_ctrl    build/flow/work/results/sky130hd/humbias_ctrl/base/6_final.gds
}
foreach {cell gds} $children {
    if {![file exists $gds]} { error "$gds is missing" }
    gds read $gds
}

proc um {values} { return [lmap v $values {expr {$v / 200.0}}] }

proc bbox {cell} {
    load $cell
    select top cell
    return [um [box values]]
}

# The box is moved off every label first, so that a label that findlabel misses stops the script.
proc pin_box {cell name} {
    load $cell
    box -1um -1um -1um -1um
    findlabel $name
    set area [um [box values]]
    if {$area eq {-1.0 -1.0 -1.0 -1.0}} { error "$cell has no label $name" }
    return $area
}

# The control's die is the flow's, larger than its cells.
set config [open flow/config.mk]
set flow [read $config]
close $config
if {![regexp {DIE_AREA\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $flow -> dx1 dy1 dx2 dy2]} {
    error "flow/config.mk sets no DIE_AREA"
}
set size(humbias_ctrl) [list $dx1 $dy1 $dx2 $dy2]
foreach cell {humbias_array humbias_startup humbias_tcomp} { set size($cell) [bbox $cell] }

# JOINS
# Every port of a child reaches the channel track of its net. The array's ports end at its top
# edge, the others at the bottom edges of their cells, and the control's are on metal2.
#   cell            port  net
set joins {
    humbias_array   G1    G1
    humbias_array   VBP   VBP
    humbias_array   VBC   VBC
    humbias_array   VBO   VBO
    humbias_array   D3    D3
    humbias_array   PD    PD
    humbias_array   PD_B  PD_B
    humbias_array   HI    HI
    humbias_array   HI_B  HI_B
    humbias_startup G1    G1
    humbias_startup VBP   VBP
    humbias_startup VBC   VBC
    humbias_startup PD    PD
    humbias_startup PD_B  PD_B
    humbias_startup S     S
    humbias_tcomp   VBP   VBP
    humbias_tcomp   VBC   VBC
    humbias_tcomp   D3    D3
    humbias_tcomp   S     S
    humbias_tcomp   TC    TC
    humbias_tcomp   TC_B  TC_B
    humbias_tcomp   VBO   VBO
    humbias_ctrl    PD    PD
    humbias_ctrl    PD_B  PD_B
    humbias_ctrl    HI    HI
    humbias_ctrl    HI_B  HI_B
    humbias_ctrl    TC    TC
    humbias_ctrl    TC_B  TC_B
}

# Channel tracks from the array upwards. PD and PD_B are neighbours, so that the joins of
# two ports can be crossed without a new track.
set tracks {HI HI_B PD PD_B G1 VBP VBC VBO D3 S TC TC_B}

# FLOORPLAN
# The ring and its gap on every side, the channel above the array, and the start-up,
# humbias_tcomp and the control side by side above it. The 2 um between start-up and
# humbias_tcomp keeps their n-wells apart.
set ring 1.2
set gap 1.5
set pitch 0.8
set strip_gap 2.0
set edge [expr {$ring + $gap}]

lassign $size(humbias_array) x1 y1 x2 y2
set origin(humbias_array) [list [expr {$edge - $x1}] [expr {$edge - $y1}]]
set array_top [expr {$edge - $y1 + $y2}]
set right [expr {$edge - $x1 + $x2}]

set track_y [dict create]
set y [expr {$array_top + 0.5}]
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y + $pitch}]
}
set strip [expr {$y - $pitch + 0.6}]

lassign $size(humbias_startup) x1 y1 x2 y2
set origin(humbias_startup) [list [expr {$edge - $x1}] [expr {$strip - $y1}]]
set startup_right [expr {$edge - $x1 + $x2}]

lassign $size(humbias_ctrl) x1 y1 x2 y2
set origin(humbias_ctrl) [list [expr {$right - $x2}] [expr {$strip - $y1}]]
set ctrl_left [expr {$right - $x2 + $x1}]

lassign $size(humbias_tcomp) x1 y1 x2 y2
set origin(humbias_tcomp) [list [expr {$startup_right + $strip_gap - $x1}] [expr {$strip - $y1}]]
if {$startup_right + $strip_gap + $x2 - $x1 > $ctrl_left} {
    error "humbias_tcomp is [expr {$x2 - $x1}] um wide, and its slot only [expr {$ctrl_left - $startup_right - $strip_gap}] um"
}

set strip_top $strip
foreach cell {humbias_startup humbias_ctrl humbias_tcomp} {
    lassign $size($cell) x1 y1 x2 y2
    set strip_top [expr {max($strip_top, $strip + $y2 - $y1)}]
}
set width [expr {$right + $gap + $ring}]
set height [expr {$strip_top + $gap + $ring}]

# LABELS
# Every label that the macro joins, in the macro's coordinates.
proc label_at {cell name} {
    global origin
    lassign $origin($cell) ox oy
    lassign [pin_box $cell $name] x1 y1 x2 y2
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

set stubs {}
foreach {cell port net} $joins { lappend stubs $cell $net [label_at $cell $port] }
foreach cell [dict keys $children] {
    foreach net {VDD VSS} { set rail($cell,$net) [label_at $cell $net] }
}
foreach net {IOUT0 IOUT1 IOUT2 IOUT3} { set outer($net) [label_at humbias_array $net] }
foreach net {EN RANGE TCOMP} { set outer($net) [label_at humbias_ctrl $net] }

# TOP CELL
cellname create humbias
load humbias
select top cell
edit

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal m1 up to metal m2, with pads large enough for the metal area rules.
proc stack {x y m1 m2} {
    for {set m $m1} {$m <= $m2} {incr m} { square metal$m $x $y 0.25 }
    for {set m $m1} {$m < $m2} {incr m} { square via$m $x $y [dict get {1 0.13 2 0.14 3 0.16} $m] }
}

foreach {cell gds} $children {
    lassign $origin($cell) x y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify [string map {humbias_ x} $cell]
}

# CHANNEL
# The array's ports rise on metal3 and the others drop on metal3, or on metal2 from the control,
# to a via on their net's metal4 track. Two stubs of different nets that come too close stop
# the script. The track order then has to change, so that the array's net of the pair runs
# below the other.
set shapes {}
set reach [dict create]
foreach {cell net area} $stubs {
    lassign $area x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [dict get $track_y $net]
    dict lappend reach $net $x
    if {$cell eq "humbias_array"} {
        lappend shapes metal3 $net [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y + 0.2}]
        square via3 $x $y 0.16
    } elseif {$cell eq "humbias_ctrl"} {
        lappend shapes metal2 $net [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] $y2
        lappend shapes metal3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        stack $x $y 2 4
    } else {
        lappend shapes metal3 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $y2
        square via3 $x $y 0.16
    }
}
foreach {layer net x1 y1 x2 y2} $shapes { rect $layer $x1 $y1 $x2 $y2 }

for {set i 0} {$i < [llength $shapes]} {incr i 6} {
    lassign [lrange $shapes $i [expr {$i + 5}]] layer net x1 y1 x2 y2
    for {set j [expr {$i + 6}]} {$j < [llength $shapes]} {incr j 6} {
        lassign [lrange $shapes $j [expr {$j + 5}]] other_layer other u1 v1 u2 v2
        if {$layer ne $other_layer || $net eq $other} continue
        if {max($x1, $u1) - min($x2, $u2) < 0.3 && max($y1, $v1) - min($y2, $v2) < 0.3} {
            error "the $layer stubs of $net and $other meet in the channel"
        }
    }
}

# A track runs 0.4 um past its outer stubs, which gives a track with one stub its metal area.
dict for {net xs} $reach {
    set y [dict get $track_y $net]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.2}]
}

# RING
# VDD on metal3 under VSS on metal4, all round the macro.
set sides [list \
    [list 0 0 $width $ring] \
    [list 0 [expr {$height - $ring}] $width $height] \
    [list 0 0 $ring $height] \
    [list [expr {$width - $ring}] 0 $width $height]]
foreach layer {metal3 metal4} {
    foreach side $sides { rect $layer {*}$side }
}

# STRAPS
# The array and the start-up take a strap at the label of each of their metal1 guard rings.
# It leaves the ring inwards on the rail's metal, drops through a via stack in the gap and
# joins the guard ring on metal1.
set middle [expr {$ring + $gap / 2.0}]
foreach cell {humbias_array humbias_startup} {
    foreach net {VDD VSS} layer {3 4} {
        lassign $rail($cell,$net) x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect metal$layer 0 [expr {$y - 0.2}] $middle [expr {$y + 0.2}]
        stack $middle $y 1 $layer
        rect metal1 $middle [expr {$y - 0.2}] [expr {($x1 + $x2) / 2.0 + 0.1}] [expr {$y + 0.2}]
    }
}

# humbias_tcomp has its ring labels on its left side, which faces the start-up. Its straps come
# down the gap between the two from the top of the ring, VSS over VDD.
set x [expr {$startup_right + $strip_gap / 2.0}]
foreach net {VDD VSS} layer {3 4} {
    lassign $rail(humbias_tcomp,$net) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal$layer [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] $height
    stack $x $y 1 $layer
    rect metal1 $x [expr {$y - 0.2}] [expr {($x1 + $x2) / 2.0 + 0.1}] [expr {$y + 0.2}]
}

# The control's metal5 stripes reach a via4 in its empty right margin. VSS goes on from there on
# metal4 and VDD on metal3, to the ring.
set via_x [expr {$right - ($gap + $ring)}]
foreach net {VDD VSS} {
    lassign $rail(humbias_ctrl,$net) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {($y2 - $y1) / 2.0}]
    rect metal5 $x2 $y1 [expr {$via_x + 0.8}] $y2
    square metal4 $via_x $y 0.8
    square via4 $via_x $y 0.59
    if {$net eq "VSS"} {
        rect metal4 $via_x [expr {$y - $half}] $width [expr {$y + $half}]
    } else {
        square via3 $via_x $y 0.16
        rect metal3 [expr {$via_x - 0.4}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    }
}

# PINS
# The outputs drop from the array's bottom edge and the control's inputs rise from its top edge,
# both on metal2 under the ring to the macro's edge.
proc port_label {net layer x1 y1 x2 y2 index use class} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make $index
    port use $use
    port class $class
}

set index 3
foreach net {EN RANGE TCOMP} {
    lassign $outer($net) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $height
    port_label $net metal2 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height [incr index] signal input
}
foreach net {IOUT0 IOUT1 IOUT2 IOUT3} {
    lassign $outer($net) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal3 [expr {$x - 0.2}] [expr {$middle - 0.25}] [expr {$x + 0.2}] $y2
    stack $x $middle 2 3
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $middle
    port_label $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3 [incr index] analog output
}

# The ring takes a VDD and a VSS label at the middle of every side, so that the LEF gives all of
# it as pins. The two labels are kept 2 um apart, because port use and port class act on the
# first label in the box.
foreach side $sides {
    lassign $side x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    foreach net {VDD VSS} layer {metal3 metal4} index {1 2} use {power ground} offset {-2.0 1.0} {
        if {$x2 - $x1 > $y2 - $y1} {
            port_label $net $layer [expr {$x + $offset}] $y1 [expr {$x + $offset + 1.0}] $y2 $index $use inout
        } else {
            port_label $net $layer $x1 [expr {$y + $offset}] $x2 [expr {$y + $offset + 1.0}] $index $use inout
        }
    }
}

# OUTPUT
foreach cell [dict keys $children] {
    puts "humbias: [string map {humbias_ x} $cell] at [lmap v $origin($cell) {format %.3f $v}] um"
}
select top cell
lassign [um [box values]] x1 y1 x2 y2
puts "humbias: bbox $x1 $y1 $x2 $y2 um, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
property LEFclass BLOCK
file mkdir build/layout
gds write build/layout/humbias.gds
lef write build/layout/humbias.lef -hide
} message]} {
    puts stderr $message
    exit 1
}
exit 0
