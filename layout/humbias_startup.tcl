if {[catch {

# DEVICES
# Each device's left strip, gate and right strip go to the nets given. Rows are drawn from the
# bottom in the order listed, substrate rows before well rows, and devices from left to right.
# The matched copies (MSR with MNC, MPR with MPT) share a row and an orientation.
set rows {chain0 substrate chain1 substrate logic substrate sense substrate mirror well}
set devices {
    MIL0 nfet_01v8 0.5  20   L0  PD_B VSS chain0
    MIL1 nfet_01v8 0.5  20   J   PD_B L0  chain1
    MTR  nfet_01v8 1    0.5  T   PD   VSS logic
    MNH  nfet_01v8 1    0.5  S   PD   VSS logic
    MNI  nfet_01v8 1    1    S   T    VSS logic
    MVC  nfet_01v8 1    0.5  VBC S    VSS logic
    MINJ nfet_01v8 1    1    VBP S    J   logic
    MNC0 nfet_01v8 5.67 4.41 T   G1   X   sense
    MSR  nfet_01v8 1.42 4.41 R   G1   VSS sense
    MNC1 nfet_01v8 5.67 4.41 T   G1   X   sense
    MNC2 nfet_01v8 5.67 4.41 T   G1   X   sense
    MPR  pfet_01v8 4    8    R   R    VDD mirror
    MPT  pfet_01v8 4    8    T   R    VDD mirror
    MPE  pfet_01v8 1    0.5  E   PD   VDD mirror
    MPI  pfet_01v8 1    1    S   T    E   mirror
}
set ports {G1 VBP VBC X PD PD_B}

drc off
cellname create humbias_startup
load humbias_startup
select top cell
edit

# GEOMETRY HELPERS
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# The metal1 pad is wider than the risers so that it covers the via on every side.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

# KIT DEVICES
# The kit cell drawn with guard 0 is centred on (cx, cy). Its box is the diffusion and poly, or
# the n-well, its drain and source strips lie at l/2 + 0.145, and its gate strips lie above and
# below the channel.
proc half {model w l} {
    set pfet [string match pfet* $model]
    return [list [expr {$l / 2.0 + ($pfet ? 0.47 : 0.29)}] [expr {$w / 2.0 + ($pfet ? 0.5 : 0.44)}]]
}

proc device {name model w l cx cy} {
    lassign [half $model $w $l] hw hh
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] [dict create w $w l $l nf 1 guard 0]]
    box [grid [expr {$cx - $hw}]]um [grid [expr {$cy - $hh}]]um [grid [expr {$cx - $hw}]]um [grid [expr {$cy - $hh}]]um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    set bbox [box values]
    if {abs(([lindex $bbox 0] + [lindex $bbox 2]) / 400.0 - $cx) > 0.006 ||
        abs(([lindex $bbox 1] + [lindex $bbox 3]) / 400.0 - $cy) > 0.006} {
        error "$name is not where it was placed: $bbox"
    }
    select clear
}

# LANES
# A lane is a metal2 track of one net at one height, and every tap on it is a via1 down to a
# metal1 riser. Each row has a zone of lanes above it, one for each of its nets.
set lanes [dict create]
proc tap {net x y} {
    global lanes
    via1 $x $y
    dict lappend lanes [list $net [grid $y]] [grid $x]
}

proc rise {net x y zone} {
    set lane [dict get $zone $net]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$lane + 0.16}]
    tap $net $x $lane
}

# The strips step 0.5 um out of the device before they rise, clear of the gate strip.
proc wire_device {model w l cx cy left gate right zone} {
    set sd [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] dx {-1 1} {
        set x [expr {$cx + $dx * $sd}]
        set riser [expr {$x + $dx * 0.5}]
        rect metal1 $x [expr {$cy - 0.13}] $riser [expr {$cy + 0.13}]
        rise $net $riser $cy $zone
    }
    set top [expr {$cy + $w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275)}]
    rise $gate $cx $top $zone
}

# ROWS
# Devices sit 1.2 um inside the rings, so that the outer risers clear the rings' metal1.
set ring_left 0.6
set ring_bottom 0.6
set bottom [expr {$ring_bottom + 0.7}]
set width 0
foreach {row region} $rows {
    set members [lmap {name model w l left gate right place} $devices {
        if {$place ne $row} continue
        list $name $model $w $l $left $gate $right
    }]
    if {$region eq "well" && ![info exists nring_top]} {
        set nring_top [expr {$lane + 0.65}]
        set pring_bottom [expr {$nring_top + 1.8}]
        set bottom [expr {$pring_bottom + 0.7}]
    }

    set height 0
    set zone [dict create]
    foreach member $members {
        lassign $member name model w l left gate right
        set height [expr {max($height, [lindex [half $model $w $l] 1])}]
        foreach net [list $left $gate $right] {
            if {![dict exists $zone $net]} { dict set zone $net [dict size $zone] }
        }
    }
    set cy [expr {$bottom + $height}]
    dict for {net i} $zone { dict set zone $net [expr {$cy + $height + 0.5 + 0.5 * $i}] }

    set x [expr {$ring_left + 1.2}]
    set gap [expr {$region eq "well" ? 1.0 : 1.2}]
    foreach member $members {
        lassign $member name model w l left gate right
        set hw [lindex [half $model $w $l] 0]
        set x [expr {$x + $hw}]
        device $name $model $w $l $x $cy
        wire_device $model $w $l $x $cy $left $gate $right $zone
        set x [expr {$x + $hw + $gap}]
    }
    set width [expr {max($width, $x - $gap - $ring_left)}]
    set lane [tcl::mathfunc::max {*}[dict values $zone]]
    set bottom [expr {$lane + 0.5}]
}
set pring_top [expr {$lane + 0.65}]
set ring_right [expr {$ring_left + $width + 1.2}]

# GUARD RINGS
# A tap strip is drawn on local interconnect and metal1, so that lanes can reach it.
proc strip {x1 y1 x2 y2 diff contact} {
    rect $diff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect $contact [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect locali [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect mcon [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
}

proc ring {x1 y1 x2 y2 diff contact} {
    strip $x1 $y1 $x2 $y1 $diff $contact
    strip $x1 $y2 $x2 $y2 $diff $contact
    strip $x1 $y1 $x1 $y2 $diff $contact
    strip $x2 $y1 $x2 $y2 $diff $contact
}

ring $ring_left $ring_bottom $ring_right $nring_top psd psc
ring $ring_left $pring_bottom $ring_right $pring_top nsd nsc
rect nwell [expr {$ring_left - 0.5}] [expr {$pring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$pring_top + 0.5}]

# WIRING
# VSS lanes run to the left side of the substrate ring and VDD lanes to that of the well ring.
# The other lanes of a net at more than one height are joined by a metal3 bus on the free
# 0.8 um track nearest the net's taps.
proc rail {net y} {
    global ring_left nring_top pring_bottom
    if {($net eq "VSS" && $y < $nring_top) || ($net eq "VDD" && $y > $pring_bottom)} { return $ring_left }
    return ""
}

set heights [dict create]
set taps [dict create]
dict for {key xs} $lanes {
    lassign $key net y
    dict lappend heights $net $y
    dict lappend taps $net {*}$xs
}

set taken {}
foreach net [lsort [dict keys $heights]] {
    set ys [lsort -real [dict get $heights $net]]
    set loose [lmap y $ys {if {[rail $net $y] eq ""} {set y} else continue}]
    if {[llength $ys] < 2 || $loose eq ""} continue
    set y1 [expr {[lindex $ys 0] - 0.35}]
    set y2 [expr {[lindex $ys end] + 0.35}]
    set xs [dict get $taps $net]
    set target [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best ""
    for {set x [expr {$ring_left + 1.0}]} {$x <= $ring_right - 1.0} {set x [expr {$x + 0.8}]} {
        set free 1
        foreach {tx ty1 ty2} $taken {
            if {abs($tx - $x) < 0.8 && $y1 < $ty2 + 0.3 && $ty1 < $y2 + 0.3} { set free 0 }
        }
        if {$free && ($best eq "" || abs($x - $target) < abs($best - $target))} { set best $x }
    }
    if {$best eq ""} { error "no free bus track for $net" }
    set bus($net) [grid $best]
    lappend taken $bus($net) $y1 $y2
    rect metal3 [expr {$bus($net) - 0.2}] $y1 [expr {$bus($net) + 0.2}] $y2
}

dict for {key xs} $lanes {
    lassign $key net y
    set x [rail $net $y]
    if {$x ne ""} {
        via1 $x $y
        lappend xs $x
    }
    if {[info exists bus($net)]} {
        via2 $bus($net) $y
        lappend xs $bus($net)
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# LABELS
proc mark {x y layer text} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $text c $layer
}

foreach net $ports {
    set keys [lsort -index 1 -real [lmap key [dict keys $lanes] {
        if {[lindex $key 0] ne $net} continue
        set key
    }]]
    if {$keys eq ""} { error "port $net has no lane" }
    lassign [lindex $keys 0] net y
    if {[info exists bus($net)]} {
        mark $bus($net) $y metal3 $net
    } else {
        mark [lindex [dict get $lanes [lindex $keys 0]] 0] $y metal2 $net
    }
}
mark $ring_left [expr {$ring_bottom + 1.0}] metal1 VSS
mark $ring_left [expr {$pring_bottom + 1.0}] metal1 VDD

select top cell
set bbox [lmap v [box values] {expr {$v / 200.0}}]
lassign $bbox x1 y1 x2 y2
puts "humbias_startup: [expr {[llength $devices] / 8}] devices, [array size bus] buses,\
    bbox $bbox um, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
file mkdir build/layout
gds write build/layout/humbias_startup.gds

} message]} {
    puts stderr $message
    exit 1
}
exit 0
