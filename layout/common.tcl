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
    global dev
    lassign [dict get $dev($inst,shapes) fixed] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {inst} {
    global dev
    lassign [dict get $dev($inst,shapes) fixed] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

proc extent {inst} {
    global dev
    lassign [bounds $dev($inst,shapes)] x0 y0 x1 y1
    return [list [expr {$x0 + $dev($inst,dx)}] [expr {$y0 + $dev($inst,dy)}] \
                 [expr {$x1 + $dev($inst,dx)}] [expr {$y1 + $dev($inst,dy)}]]
}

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

# guard ring side up to metal 2
proc ring_via {net x y} {
    paint_box mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    via1 $net $x $y v
}

# track k of the channel above a row
proc y {name k} {
    global row
    return [expr {$row($name,top) + 120 + 120 * $k}]
}

proc top {inst} {lindex [fixed $inst] 3}

proc union {insts} {
    set box [extent [lindex $insts 0]]
    foreach inst $insts {
        lassign $box x0 y0 x1 y1
        lassign [extent $inst] a b c d
        set box [list [expr {min($x0, $a)}] [expr {min($y0, $b)}] [expr {max($x1, $c)}] [expr {max($y1, $d)}]]
    }
    return $box
}

proc span {insts} {
    set x0 1e9
    set x1 -1e9
    foreach inst $insts {
        lassign [fixed $inst] a b c
        set x0 [expr {min($x0, $a)}]
        set x1 [expr {max($x1, $c)}]
    }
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
    return $shapes
}

proc generate {inst model args} {
    global dev
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    snap internal
    set dev($inst,cell) $cell
    set dev($inst,shapes) [cell_shapes $cell]
    set shapes $dev($inst,shapes)
    if {![dict exists $shapes fixed]} {dict set dev($inst,shapes) fixed [bounds $shapes]}
}

# placement, lower left of the guard ring box
proc fixed {inst} {
    global dev
    lassign [dict get $dev($inst,shapes) fixed] x0 y0 x1 y1
    return [list [expr {$x0 + $dev($inst,dx)}] [expr {$y0 + $dev($inst,dy)}] \
                 [expr {$x1 + $dev($inst,dx)}] [expr {$y1 + $dev($inst,dy)}]]
}

proc place {inst x y} {
    global dev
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
    foreach r [dict get $dev($inst,shapes) $layer] {
        lassign $r x0 y0 x1 y1
        lappend result [list [expr {$x0 + $dev($inst,dx)}] [expr {$y0 + $dev($inst,dy)}] \
                             [expr {$x1 + $dev($inst,dx)}] [expr {$y1 + $dev($inst,dy)}]]
    }
    return [lsort -integer -index 0 $result]
}

proc row_height {insts} {
    set h 0
    foreach inst $insts {set h [expr {max($h, [height $inst])}]}
    return $h
}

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
