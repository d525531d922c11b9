if {![info exists block]} {set block resistors}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
cell_folder ${block}_cells

# the second order's row keeps the order that it was signed off with, which the search below
# does not reproduce, so that its extraction stays; its centroids are on the middle as well
set kept {resistors {xrq xr2 xr3 xr1 xr3 xr1 xr2 xr3 xr2 xr1 xrq xr3 xr2 xr1 xrq xr2 xrq xr3 xr2 xr3 xr1}}
set end xrq          ;# the row ends next to an rq unit, which the dummies copy
set ring_gap 60      ;# between guard rings, over the 0.27 um tap spacing (0.3 um)
set clearance 200    ;# from the rings to the first track (1 um)
set pitch 120        ;# between tracks (0.6 um)
set ports {inp inn s1p s1n o1p o1n s2p s2n outp outn vss}

# coordinates are in internal units of 5 nm
# unit lengths and chain ends from the schematic
proc read_units {path} {
    global chains dummies width
    set file [open $path]
    set text [read $file]
    close $file
    set dummies {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {![regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)$} \
                $line -> name plus minus w l]} continue
        if {![info exists width]} {set width $w}
        if {$w ne $width} {error "$name has w = $w, the row is drawn at w = $width"}
        if {[regexp {^(x\w+)_(\d+)$} $name -> base index]} {
            dict set chains $base $index [list $plus $minus $l]
        } elseif {$plus eq "vss" && $minus eq "vss"} {
            lappend dummies $l
        } else {
            error "$name is neither a unit nor a dummy"
        }
    }
    if {[llength $dummies] != 2} {error "the row needs two dummies, the schematic has [llength $dummies]"}
}

# one generated cell for each unit length
proc unit_cell {l} {
    global unit_cells
    if {![info exists unit_cells($l)]} {
        global width
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[string map {. p} $width] l $l nx 1]
        snap internal
        set unit_cells($l) [list $cell [cell_shapes $cell]]
    }
    return $unit_cells($l)
}

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28}
array set drawn {m1 {} m2 {}}

# p half from the row end to the centre: every resistor's centroid on the middle of the half, as
# near as its count allows, no two units of one resistor side by side, and of those orders the
# one whose resistors have the most nearly equal second moments, so a bowed gradient cancels too
proc feasible {slot} {
    global search
    set n $search(n)
    foreach name $search(names) {
        set r $search(left,$name)
        set s $search(sum,$name)
        set least [expr {$s + $r * $slot + $r * ($r - 1) / 2}]
        set most [expr {$s + $r * ($n - 1) - $r * ($r - 1) / 2}]
        if {$least > $search(high,$name) || $most < $search(low,$name)} {return 0}
    }
    return 1
}

proc fill {slot previous} {
    global search
    if {$slot == $search(n)} {
        set moments {}
        foreach name $search(names) {lappend moments [expr {double($search(moment,$name)) / $search(count,$name)}]}
        set spread [expr {[tcl::mathfunc::max {*}$moments] - [tcl::mathfunc::min {*}$moments]}]
        if {$spread < $search(best) - 1e-9} {
            set search(best) $spread
            set search(order) $search(slots)
        }
        return
    }
    set offset [expr {2 * $slot + 1 - $search(n)}]
    foreach name $search(names) {
        if {$search(left,$name) == 0 || $name eq $previous} continue
        if {$slot == 0 && $name ne $search(end)} continue
        incr search(left,$name) -1
        incr search(sum,$name) $slot
        incr search(moment,$name) [expr {$offset * $offset}]
        lappend search(slots) $name
        if {[feasible [expr {$slot + 1}]]} {fill [expr {$slot + 1}] $name}
        set search(slots) [lrange $search(slots) 0 end-1]
        incr search(moment,$name) [expr {-$offset * $offset}]
        incr search(sum,$name) -$slot
        incr search(left,$name)
    }
}

# sums of slots are doubled so that a half of odd length stays in integers
proc interleave {counts end} {
    global search
    array unset search
    set search(names) [dict keys $counts]
    set search(n) [tcl::mathop::+ {*}[dict values $counts]]
    set search(end) $end
    set search(best) 1e9
    set search(slots) {}
    dict for {name count} $counts {
        set search(count,$name) $count
        set search(left,$name) $count
        set search(sum,$name) 0
        set search(moment,$name) 0
        set search(low,$name) [expr {$count * ($search(n) - 1) / 2}]
        set search(high,$name) [expr {($count * ($search(n) - 1) + 1) / 2}]
    }
    fill 0 {}
    if {![info exists search(order)]} {error "no order puts every centroid on the middle of the half"}
    return $search(order)
}

read_units [file join $root spice $block.spice]
dict for {name units} $chains {
    dict for {index unit} $units {unit_cell [lindex $unit 2]}
}
foreach l $dummies {unit_cell $l}
set beside [lindex [dict get $chains ${end}p 0] 2]
foreach l $dummies {
    if {$l ne $beside} {error "a dummy of l = $l differs from the $end unit beside it, l = $beside"}
}

# units of each resistor in a half, in schematic order
set counts [dict create]
dict for {name units} $chains {
    if {[string index $name end] eq "p"} {dict set counts [string range $name 0 end-1] [dict size $units]}
}
if {[dict exists $kept $block]} {
    set order [dict get $kept $block]
} else {
    set order [interleave $counts $end]
}
set total [llength $order]
dict for {base count} $counts {
    set sum 0
    for {set i 0} {$i < $total} {incr i} {
        if {[lindex $order $i] eq $base} {incr sum $i}
    }
    if {abs(2 * $sum - $count * ($total - 1)) > 1} {error "$base has its centroid off the middle of the half"}
}
puts "$block order: $order"

# each chain enters from the bottom channel unless that puts a port net on both sides of the row,
# and its links then alternate between the channels
set sides [dict create]
dict for {name units} $chains {
    set count [dict size $units]
    set first [string range [lindex [dict get $units [expr {$count - 1}]] 1] 0 end-1]
    set last [string range [lindex [dict get $units 0] 0] 0 end-1]
    set found 0
    foreach flip {0 1} {
        set in [expr {$flip ? "top" : "bottom"}]
        set out [expr {($count + $flip) % 2 ? "top" : "bottom"}]
        if {[dict exists $sides $first] && [dict get $sides $first] ne $in} continue
        if {[dict exists $sides $last] && [dict get $sides $last] ne $out} continue
        set found 1
        break
    }
    if {!$found} {error "$name puts a port net on both sides of the row"}
    dict set sides $first $in
    dict set sides $last $out
    dict set flips $name $flip
}

# track of each net in its channel, counted out from the row: the links of each resistor, which
# never overlap in one channel, then the port nets
foreach channel {bottom top} {
    set index 0
    dict for {base count} $counts {
        set flip [dict get $flips ${base}p]
        for {set m 0} {$m < $count - 1} {incr m} {
            if {(($m + $flip) % 2 == 0) == ($channel eq "top")} {
                set lane($channel,$base) $index
                incr index
                break
            }
        }
    }
    foreach net $ports {
        set key [string range $net 0 end-1]
        if {[dict exists $sides $key] && [dict get $sides $key] eq $channel && ![info exists lane($channel,$key)]} {
            set lane($channel,$key) $index
            incr index
        }
    }
}

load $block -force
box values 0 0 0 0

# row slots, west to east: dummy, p half, mirrored n half, dummy
set slots [list dummy]
set seen [dict create]
foreach base $order {
    dict incr seen $base
    lappend slots [list ${base}p [expr {[dict get $seen $base] - 1}]]
}
foreach slot [lreverse [lrange $slots 1 end]] {
    lassign $slot name index
    lappend slots [list [string range $name 0 end-1]n $index]
}
lappend slots dummy

# every chain fills its slots, nearest the row end first
foreach half {p n} {
    dict for {base count} $seen {
        set size [dict size [dict get $chains $base$half]]
        if {$size != $count} {error "$base$half has $size units in the schematic and $count in the row"}
    }
}

# placement, guard rings side by side
set x 0
set dummy 0
set number 0
foreach slot $slots {
    if {$slot eq "dummy"} {
        set l [lindex $dummies $dummy]
        incr dummy
        set name xdummy$dummy
        set slot [list $name 0]
    } else {
        lassign $slot name index
        set l [lindex [dict get $chains $name [expr {[dict size [dict get $chains $name]] - 1 - $index}]] 2]
    }
    lassign [unit_cell $l] cell shapes
    lassign [dict get $shapes fixed] fx0 fy0 fx1 fy1
    lassign [bounds [dict filter $shapes key psubdiff locali]] bx0 by0 bx1 by1
    set dx [expr {$x - $bx0}]
    set dy [expr {-($fy0 + $fy1) / 2}]
    box values [expr {$fx0 + $dx}] [expr {$fy0 + $dy}] [expr {$fx0 + $dx}] [expr {$fy0 + $dy}]
    getcell $cell
    identify unit$number
    set heads [lsort -integer -index 1 [dict get $shapes xpolycontact]]
    lassign [centre [lindex $heads 0]] hx hy
    set low [list [expr {$hx + $dx}] [expr {$hy + $dy}]]
    lassign [centre [lindex $heads end]] hx hy
    set high [list [expr {$hx + $dx}] [expr {$hy + $dy}]]
    lappend placed [list $slot [expr {$bx0 + $dx}] [expr {$by0 + $dy}] [expr {$bx1 + $dx}] [expr {$by1 + $dy}] $low $high]
    set x [expr {$x + ($bx1 - $bx0) + $ring_gap}]
    incr number
}
set west [lindex [lindex $placed 0] 1]
set east [lindex [lindex $placed end] 3]
set south 1e9
set north -1e9
foreach item $placed {
    set south [expr {min($south, [lindex $item 2])}]
    set north [expr {max($north, [lindex $item 4])}]
}

proc lane_y {channel index} {
    global south north clearance pitch
    if {$channel eq "bottom"} {return [expr {$south - $clearance - $pitch * $index}]}
    return [expr {$north + $clearance + $pitch * $index}]
}

# rings joined on locali across each gap at mid height
for {set i 0} {$i < [llength $placed] - 1} {incr i} {
    set left [lindex [lindex $placed $i] 3]
    set right [lindex [lindex $placed [expr {$i + 1}]] 1]
    paint_box locali [expr {$left - 34}] -60 [expr {$right + 34}] 60
}

# heads of each chain, nearest the row end first, as bottom and top
foreach item $placed {
    lassign $item slot x0 y0 x1 y1 low high
    lassign $slot name index
    dict set heads $name $index [list $low $high]
}

# head to its track: m1 down or up from the head, via1 on the track
set reach [dict create]
proc strap {net point channel key} {
    global lane reach
    if {![info exists lane($channel,$key)]} {error "no track for $key in the $channel channel"}
    lassign $point x y
    set ty [lane_y $channel $lane($channel,$key)]
    shape m1 $net [expr {$x - 40}] $y [expr {$x + 40}] $ty
    via1 $net $x $ty
    dict lappend reach $net [list $ty $x]
}

# schematic unit _0 sits nearest the centre, so a chain walked from the row end enters at its last node
dict for {name units} $chains {
    set count [dict size $units]
    set base [string range $name 0 end-1]
    set flip [dict get $flips $name]
    set first [lindex [dict get $units [expr {$count - 1}]] 1]
    set last [lindex [dict get $units 0] 0]
    for {set m 0} {$m < $count} {incr m} {
        lassign [dict get $heads $name $m] low high
        set up [expr {($m + $flip) % 2 == 0}]
        set entry [expr {$up ? $low : $high}]
        set exit [expr {$up ? $high : $low}]
        set channel [expr {$up ? "top" : "bottom"}]
        if {$m == 0} {
            strap $first $entry [expr {$up ? "bottom" : "top"}] [string range $first 0 end-1]
        }
        if {$m == $count - 1} {
            strap $last $exit $channel [string range $last 0 end-1]
        } else {
            strap $name.$m $exit $channel $base
            lassign [dict get $heads $name [expr {$m + 1}]] low high
            strap $name.$m [expr {$up ? $high : $low}] $channel $base
        }
    }
}

# tracks: links between their heads, ports out to their own end of the row
set mid [expr {($west + $east) / 2}]
dict for {net points} $reach {
    set y [lindex [lindex $points 0] 0]
    foreach point $points {
        if {[lindex $point 0] != $y} {error "$net reaches tracks on both sides of the row"}
    }
    set xs {}
    foreach point $points {lappend xs [lindex $point 1]}
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[lsearch $ports $net] >= 0} {
        if {$x1 < $mid} {set x0 $west} else {set x1 $east}
        dict set ends $net [expr {$x1 < $mid ? $west + 40 : $east - 40}] $y
    }
    shape m2 $net [expr {$x0 - 40}] [expr {$y - 40}] [expr {$x1 + 40}] [expr {$y + 40}]
}

# dummies and the outer rings to vss on m1
foreach item [list [lindex $placed 0] [lindex $placed end]] side {west east} {
    lassign $item slot x0 y0 x1 y1 low high
    set xr [expr {$side eq "west" ? $x0 + 17 : $x1 - 17}]
    shape m1 vss [expr {$xr - 40}] [expr {[lindex $low 1] - 100}] [expr {$xr + 40}] [expr {[lindex $high 1] + 100}]
    foreach head [list $low $high] {
        lassign $head hx hy
        shape m1 vss [expr {min($xr, $hx) - 40}] [expr {$hy - 80}] [expr {max($xr, $hx) + 40}] [expr {$hy + 80}]
        mcon $xr $hy
    }
    mcon $xr 0
    if {$side eq "west"} {dict set ends vss $xr 0}
}

# ports
set index 1
foreach net $ports {
    if {![dict exists $ends $net]} {error "port $net has no metal"}
    lassign [dict get $ends $net] x y
    pin $net [expr {$net eq "vss" ? "metal1" : "metal2"}] $index $x $y
    incr index
}

select top cell
gds write [file join $build $block.gds]
quit -noprompt
