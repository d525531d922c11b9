proc bounds {shapes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $shapes {
        if {$layer eq "fixed"} continue
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc width {inst} {
    lassign [dict get $::dev($inst,shapes) fixed] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {inst} {
    lassign [dict get $::dev($inst,shapes) fixed] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# a rectangle of a placed device's cell in top coordinates
proc shift {inst rect} {
    global dev
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dev($inst,dx)}] [expr {$y0 + $dev($inst,dy)}] \
                 [expr {$x1 + $dev($inst,dx)}] [expr {$y1 + $dev($inst,dy)}]]
}

proc extent {inst} {shift $inst [bounds $::dev($inst,shapes)]}

proc paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc anchor {net x y} {lappend ::anchors [list $net $x $y]}

# a via2 where a column meets m2, left out next to one of its own net that already joins them
proc drop {net x y} {
    foreach item $::anchors {
        lassign $item other ax ay
        if {$other eq $net && abs($ax - $x) < 90 && abs($ay - $y) < 90} return
    }
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    anchor $net $x $y
}

proc reach {net y args} {
    track $net $y [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
}

proc hits {net x y0 y1} {
    global drawn
    set result {}
    foreach item $drawn(m2) {
        lassign $item other a b c d
        if {$other ne $net || $d - $b < 74} continue
        if {$x - 37 < $a || $x + 37 > $c} continue
        set y [expr {($b + $d) / 2}]
        if {$y < $y0 || $y > $y1} continue
        if {[lsearch $result $y] < 0} {lappend result $y}
    }
    return [lsort -integer $result]
}

# x across a device, 0 at its inner edge and 1 at its outer edge
proc xat {inst fraction} {
    lassign [fixed $inst] x0 y0 x1 y1
    if {$x1 <= 0} {set fraction [expr {1 - $fraction}]}
    return [expr {int(round($x0 + $fraction * ($x1 - $x0)))}]
}

proc centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# diffusion contact strips of a mos, left to right
proc strips {inst} {
    set result [shapes $inst ndiffc]
    if {$result eq {}} {set result [shapes $inst pdiffc]}
    return $result
}

proc mcon {x y} {
    paint_box mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# guard ring side up to metal 2
proc ring_via {net x y} {
    mcon $x $y
    via1 $net $x $y v
}

# track k of the channel above a row
proc y {name k} {
    global row
    return [expr {$row($name,top) + 120 + 120 * $k}]
}

proc top {inst} {lindex [fixed $inst] 3}

proc union {insts} {bounds [dict create extent [lmap inst $insts {extent $inst}]]}

# west and east edges of the guard rings
proc span {insts} {
    lassign [bounds [dict create rings [lmap inst $insts {fixed $inst}]]] x0 y0 x1
    return [list $x0 $x1]
}

proc pin {name layer index x y} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
    port make $index
}

# anchors of a net inside a box
proc joints {net x0 y0 x1 y1} {
    set count 0
    foreach item $::anchors {
        lassign $item other x y
        if {$other eq $net && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {incr count}
    }
    return $count
}

# cuts and pads between two metals at a point, sizes in internal units; an m3 pad
# between two cuts is widened to the minimum area
set stack_cut {1 26 2 28 3 32 4 118}
set stack_pad {1 32 2 40 3 40 4 120 5 160}
proc lift {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        set c [dict get $::stack_cut $m]
        paint_box via$m [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    for {set m $from} {$m <= $to} {incr m} {
        set p [dict get $::stack_pad $m]
        if {$m == 4 && $to == 4} {set p 40}
        if {$m == 3 && $from < 3 && $to > 3} {set p 50}
        paint_box metal$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
}

# generated cells go to a folder of the block's own, cleared of any left from the last run
proc cell_folder {name} {
    set folder [file join $::build $name]
    file mkdir $folder
    cd $folder
    foreach stale [glob -nocomplain *.mag] {file delete $stale}
}

# generated cells are written once to read back their shapes
proc cell_shapes {cell} {
    writeall force $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {dict lappend shapes $layer [list $x0 $y0 $x1 $y1]}
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} {dict set shapes fixed $bbox}
    }
    if {![dict exists $shapes fixed]} {dict set shapes fixed [bounds $shapes]}
    return $shapes
}

proc generate {inst model args} {
    global dev
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    snap internal
    set dev($inst,cell) $cell
    set dev($inst,shapes) [cell_shapes $cell]
}

# placement, lower left of the guard ring box
proc fixed {inst} {shift $inst [dict get $::dev($inst,shapes) fixed]}

# one generated kind may stand for many placed instances
proc place {inst x y {kind {}}} {
    global dev
    if {$kind ne {}} {
        set dev($inst,cell) $dev($kind,cell)
        set dev($inst,shapes) $dev($kind,shapes)
    }
    lassign [dict get $dev($inst,shapes) fixed] x0 y0
    set dev($inst,dx) [expr {$x - $x0}]
    set dev($inst,dy) [expr {$y - $y0}]
    box values $x $y $x $y
    getcell $dev($inst,cell)
    identify $inst
}

# shapes of a placed device in top coordinates
proc shapes {inst layer} {
    global dev
    set result {}
    if {![dict exists $dev($inst,shapes) $layer]} {return {}}
    foreach r [dict get $dev($inst,shapes) $layer] {lappend result [shift $inst $r]}
    return [lsort -integer -index 0 $result]
}

proc row_height {insts} {tcl::mathfunc::max 0 {*}[lmap inst $insts {height $inst}]}

# strict: pieces of its own net must touch it or keep the spacing too
proc clash {layer net x0 y0 x1 y1 {strict 0}} {
    global drawn spacing
    set s $spacing($layer)
    foreach item $drawn($layer) {
        lassign $item other a b c d
        if {!($x0 < $c + $s && $a < $x1 + $s && $y0 < $d + $s && $b < $y1 + $s)} continue
        if {$other ne $net} {return $item}
        if {$strict && !($x0 <= $c && $a <= $x1 && $y0 <= $d && $b <= $y1)} {return $item}
    }
    return {}
}

proc shape {layer net x0 y0 x1 y1 {strict 0}} {
    global drawn
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set item [clash $layer $net $x0 $y0 $x1 $y1 $strict]
    if {$item ne {}} {error "$layer $net \[$x0 $y0 $x1 $y1\] too close to $item"}
    lappend drawn($layer) [list $net $x0 $y0 $x1 $y1]
    paint_box $layer $x0 $y0 $x1 $y1
}

# via stacks centred on a point, dir tells which way the metal below runs
proc via1 {net x y {dir v}} {
    if {$dir eq "v"} {set ax 26; set ay 32} else {set ax 32; set ay 26}
    shape m1 $net [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    shape m2 $net [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc rail {net x0 x1 base} {
    shape m1 $net $x0 [expr {$base - $::rail}] $x1 [expr {$base + 23}]
    return [expr {$base - $::rail / 2}]
}

# schematic devices, and the ports in their order
proc read_schematic {path} {
    set devices [dict create]
    set file [open $path]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {![string match x* $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set params [dict create nodes {}]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                dict set params $key $value
            } elseif {[string match sky130_* $token]} {
                dict set params model $token
            } else {
                dict lappend params nodes $token
            }
        }
        dict set devices [lindex $tokens 0] $params
    }
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> line]} {error "$path has no .subckt line"}
    set ::ports [regexp -all -inline {\S+} $line]
    return $devices
}

# finger width and fingers of each piece of a mos split into count parallel pieces
proc fingers {name params count} {
    set nf [dict get $params nf]
    if {$nf % $count} {error "$name: nf $nf does not split into $count"}
    set nf [expr {$nf / $count}]
    return [list [expr {round(double([dict get $params w]) / $count / $nf * 100.0) / 100.0}] $nf]
}

proc halves {name} {list ${name}a ${name}b}

# a row symmetric about x = 0: centre devices, then pairs outward
proc row {base centre pairs} {
    global gap
    set total [expr {-$gap}]
    foreach inst $centre {incr total [expr {[width $inst] + $gap}]}
    set x [expr {-($total / 2)}]
    foreach inst $centre {
        place $inst $x $base
        incr x [expr {[width $inst] + $gap}]
    }
    set left [expr {$total / 2}]
    set right $left
    foreach pair $pairs {
        lassign $pair west east
        if {$west ne {}} {
            set left [expr {$left + $gap + [width $west]}]
            place $west [expr {-$left}] $base
        }
        if {$east ne {}} {
            place $east [expr {$right + $gap}] $base
            set right [expr {$right + $gap + [width $east]}]
        }
    }
}

# rows bottom to top, each with its channel above
proc floorplan {rows channel} {
    global row
    set base 0
    foreach {name spec} $rows {
        lassign $spec centre pairs
        set members [concat $centre {*}$pairs]
        set members [lsearch -all -inline -not -exact $members {}]
        set row($name,base) $base
        set row($name,members) $members
        row $base $centre $pairs
        set row($name,top) [expr {$base + [row_height $members]}]
        set base [expr {$row($name,top) + [dict get $channel $name]}]
    }
}

proc via2 {net x y} {
    anchor $net $x $y
    shape m2 $net [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    shape m3 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {net x y} {
    anchor $net $x $y
    shape m3 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    shape m4 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    paint_box via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# horizontal m2 tracks and vertical m3 columns, 0.4 um wide. A track takes a via from every
# column of its own net drawn before it that it reaches.
proc track {net y x0 x1} {
    global columns tracks
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    set vias {}
    foreach item $columns {
        lassign $item other x a b
        if {$other ne $net || $y < $a || $y > $b} continue
        if {$x < $x0 - 3 || $x > $x1 + 3} continue
        set x0 [expr {min($x0, $x)}]
        set x1 [expr {max($x1, $x)}]
        lappend vias $x
    }
    shape m2 $net [expr {$x0 - 40}] [expr {$y - 40}] [expr {$x1 + 40}] [expr {$y + 40}]
    lappend tracks [list $net $y $x0 $x1]
    foreach x $vias {drop $net $x $y}
}

# a column drops a via on every m2 shape of its own net that it fully crosses
proc column {net x y0 y1} {
    global columns
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    shape m3 $net [expr {$x - 40}] [expr {$y0 - 40}] [expr {$x + 40}] [expr {$y1 + 40}] 1
    lappend columns [list $net $x $y0 $y1]
    foreach y [hits $net $x $y0 $y1] {drop $net $x $y}
    return $x
}

# every column and track must join two things, or a resize has left a piece dangling; a
# track no longer than pad may be a landing for one via
proc check_joints {{pad -1}} {
    foreach item $::columns {
        lassign $item net x y0 y1
        if {[joints $net [expr {$x - 90}] $y0 [expr {$x + 90}] $y1] < 2} {error "column $net at $x from $y0 to $y1 joins less than two"}
    }
    foreach item $::tracks {
        lassign $item net y x0 x1
        if {[joints $net [expr {$x0 - 90}] $y [expr {$x1 + 90}] $y] < 2 && $x1 - $x0 > $pad} {error "track $net at $y from $x0 to $x1 joins less than two"}
    }
}

# mos terminals: gate straps on m2, one m2 band for each set of alternate strips
proc mos {inst gate even odd} {
    global dev
    lassign [fixed $inst] fx0 fy0 fx1 fy1
    set middle [expr {($fy0 + $fy1) / 2}]
    set pads [shapes $inst polycont]
    foreach half {top bottom} {
        set row {}
        foreach pad $pads {
            lassign [centre $pad] x y
            if {($half eq "top") == ($y > $middle)} {lappend row $pad}
        }
        if {$row eq {}} continue
        lassign [centre [lindex $row 0]] xa y
        lassign [centre [lindex $row end]] xb
        shape m1 $gate [expr {$xa - 32}] [expr {$y - 26}] [expr {$xb + 32}] [expr {$y + 26}]
        foreach pad $row {
            lassign [centre $pad] x
            via1 $gate $x $y h
        }
        shape m2 $gate [expr {min($xa - 40, $fx0 + 60)}] [expr {$y - 40}] \
            [expr {max($xb + 40, $fx1 - 60)}] [expr {$y + 40}]
        set dev($inst,gate,$half) $y
    }
    set list [strips $inst]
    lassign [lindex $list 0] sx0 sy0 sx1 sy1
    set height [expr {$sy1 - $sy0}]
    if {$height < 200} {
        # a short device gets one stub for each strip, run out to its own side
        set y [expr {($sy0 + $sy1) / 2}]
        lassign [centre [lindex $list 0]] xa
        lassign [centre [lindex $list 1]] xb
        via1 $even $xa $y v
        via1 $odd $xb $y v
        shape m2 $even $fx0 [expr {$y - 32}] [expr {$xa + 32}] [expr {$y + 32}]
        shape m2 $odd [expr {$xb - 32}] [expr {$y - 32}] $fx1 [expr {$y + 32}]
        set dev($inst,even) $y
        set dev($inst,odd) $y
        set dev($inst,narrow) 1
        return
    }
    foreach role {even odd} net [list $even $odd] {
        set fraction [expr {$role eq "even" ? 0.75 : 0.25}]
        set y [expr {int(round($sy0 + $fraction * $height))}]
        set dev($inst,$role) $y
        set index 0
        foreach strip $list {
            if {($index % 2 == 0) == ($role eq "even")} {
                lassign [centre $strip] x
                via1 $net $x $y v
            }
            incr index
        }
        shape m2 $net $fx0 [expr {$y - 42}] $fx1 [expr {$y + 42}]
    }
}

# join a band to the guard ring on both sides, the ring sides are bare locali
proc tie {inst role net} {
    global dev
    lassign [fixed $inst] x0 y0 x1 y1
    set narrow [info exists dev($inst,narrow)]
    if {!$narrow || $role eq "even"} {ring_via $net $x0 $dev($inst,$role)}
    if {!$narrow || $role eq "odd"} {ring_via $net $x1 $dev($inst,$role)}
}

# plates of a mim: the top plate is its contact on m4, the bottom plate m3 with an m4 strip
proc plates {inst top bottom} {
    global drawn dev
    set dev($inst,top) [bounds [dict create mimcapcontact [shapes $inst mimcapcontact]]]
    lappend drawn(m4) [list $top {*}$dev($inst,top)]
    foreach r [shapes $inst metal4] {
        if {[lindex $r 0] > [lindex $dev($inst,top) 2] + 100} {
            lappend drawn(m4) [list $bottom {*}$r]
            set dev($inst,strip) $r
        }
    }
    set dev($inst,bottom) [bounds [dict create metal3 [shapes $inst metal3]]]
    lappend drawn(m3) [list $bottom {*}$dev($inst,bottom)]
}
