set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
file mkdir [file join $build bias]
cd [file join $build bias]
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# layout choices, the sizes come from the schematic
# each mirror device splits into two halves for a common-centroid row
set pieces {xm1 2 xm2 2 xm3 2 xm4 2 xm5 2 xm6 2}
set gap 240          ;# between guard rings in a row (1.2 um)
set rail 200         ;# supply rail under each row (1 um)

# coordinates are in internal units of 5 nm
# schematic devices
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
    return $devices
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

# devices of the schematic, split as chosen above
set schematic [read_schematic [file join $root spice bias.spice]]
dict for {name params} $schematic {
    set model [dict get $params model]
    if {![string match *fet* $model]} {error "$name: only mos devices are drawn here"}
    set count [expr {[dict exists $pieces $name] ? [dict get $pieces $name] : 1}]
    set nf [dict get $params nf]
    set l [dict get $params l]
    if {$nf % $count} {error "$name: nf $nf does not split into $count"}
    set nf [expr {$nf / $count}]
    set w [expr {round(double([dict get $params w]) / $count / $nf * 100.0) / 100.0}]
    set options {viagb 100 viadrn -50 viasrc +50 botc 0}
    set names [expr {$count == 1 ? [list $name] : [list ${name}a ${name}b]}]
    foreach inst $names {
        generate $inst $model w $w l $l nf $nf {*}$options
    }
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
        set left [expr {$left + $gap + [width $west]}]
        place $west [expr {-$left}] $base
        place $east [expr {$right + $gap}] $base
        set right [expr {$right + $gap + [width $east]}]
    }
}

proc row_height {insts} {
    set h 0
    foreach inst $insts {set h [expr {max($h, [height $inst])}]}
    return $h
}

load bias -force
box values 0 0 0 0

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28 m3 60}
array set drawn {m1 {} m2 {} m3 {}}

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

set anchors {}

# horizontal m2 tracks and vertical m3 columns, 0.4 um wide. A track takes a via from every
# column of its own net drawn before it.
set columns {}
set tracks {}
proc track {net y x0 x1} {
    global columns tracks
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    set vias {}
    foreach item $columns {
        lassign $item other wanted x a b
        if {$other ne $net || $y < $a || $y > $b} continue
        if {($wanted < $x0 - 3 || $wanted > $x1 + 3) && ($x < $x0 - 3 || $x > $x1 + 3)} continue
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
    lappend columns [list $net $x $x $y0 $y1]
    foreach y [hits $net $x $y0 $y1] {drop $net $x $y}
    return $x
}

# mos terminals: gate strap on m2, one m2 band for each set of alternate strips
proc mos {inst gate even odd} {
    global dev
    lassign [fixed $inst] fx0 fy0 fx1 fy1
    set pads [shapes $inst polycont]
    lassign [centre [lindex $pads 0]] xa y
    lassign [centre [lindex $pads end]] xb
    shape m1 $gate [expr {$xa - 32}] [expr {$y - 26}] [expr {$xb + 32}] [expr {$y + 26}]
    foreach pad $pads {
        lassign [centre $pad] x
        via1 $gate $x $y h
    }
    shape m2 $gate [expr {min($xa - 40, $fx0 + 60)}] [expr {$y - 40}] \
        [expr {max($xb + 40, $fx1 - 60)}] [expr {$y + 40}]
    set dev($inst,gate) $y
    set list [strips $inst]
    lassign [lindex $list 0] sx0 sy0 sx1 sy1
    set height [expr {$sy1 - $sy0}]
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
    ring_via $net $x0 $dev($inst,$role)
    ring_via $net $x1 $dev($inst,$role)
}

proc rail {net x0 x1 base} {
    shape m1 $net $x0 [expr {$base - $::rail}] $x1 [expr {$base + 23}]
    return [expr {$base - $::rail / 2}]
}

proc gate {inst} {set ::dev($inst,gate)}
proc band {inst role} {set ::dev($inst,$role)}

# floorplan, bottom to top: the diode halves in the middle, each output's halves mirrored about
# them, and a dummy finger at each end
set rows {
    nmos {{xm1a xm1b} {{xm3a xm3b} {xm2a xm2b} {xmd1 xmd2}}}
    pmos {{xm4a xm4b} {{xm6a xm6b} {xm5a xm5b} {xmd3 xmd4}}}
}
# the channel over the nmos row holds two tracks and the vdd rail of the pmos row
set channel {nmos 760 pmos 400}

set base 0
foreach {name spec} $rows {
    lassign $spec centre pairs
    set members [concat $centre {*}$pairs]
    set row($name,base) $base
    set row($name,members) $members
    row $base $centre $pairs
    set row($name,top) [expr {$base + [row_height $members]}]
    set base [expr {$row($name,top) + [dict get $channel $name]}]
}

# terminals: gate, even strips, odd strips
foreach inst {xm1a xm1b} {mos $inst iref vss iref}
foreach inst {xm2a xm2b xm3a xm3b} {mos $inst iref vss pgate}
foreach inst {xm4a xm4b} {mos $inst pgate vdd pgate}
foreach inst {xm5a xm5b} {mos $inst pgate vdd ib1}
foreach inst {xm6a xm6b} {mos $inst pgate vdd ib2}
foreach inst {xmd1 xmd2} {mos $inst vss vss vss}
foreach inst {xmd3 xmd4} {mos $inst vdd vdd vdd}
foreach name {nmos pmos} net {vss vdd} {
    foreach inst $row($name,members) {tie $inst even $net}
}
foreach inst {xmd1 xmd2 xmd3 xmd4} net {vss vss vdd vdd} {
    tie $inst odd $net
    column $net [xat $inst 0.5] [band $inst odd] [gate $inst]
}

# nmos row: gates and the reference drains on iref, the output drains on pgate
foreach inst {xm1a xm1b} {column iref [xat $inst 0.3] [band $inst odd] [y nmos 0]}
foreach inst {xm2a xm2b xm3a xm3b} {
    column iref [xat $inst 0.3] [gate $inst] [y nmos 0]
    column pgate [xat $inst 0.7] [band $inst odd] [y nmos 1]
}

# pmos row: gates and the diode drains on pgate, one track for each output
foreach inst {xm4a xm4b} {column pgate [xat $inst 0.3] [band $inst odd] [y pmos 0]}
foreach inst {xm5a xm5b xm6a xm6b} {column pgate [xat $inst 0.3] [gate $inst] [y pmos 0]}
foreach inst {xm5a xm5b} {column ib1 [xat $inst 0.7] [band $inst odd] [y pmos 1]}
foreach inst {xm6a xm6b} {column ib2 [xat $inst 0.7] [band $inst odd] [y pmos 2]}

# pgate rises from the nmos channel through the gap between the diode halves
column pgate 0 [y nmos 1] [y pmos 0]

reach iref [y nmos 0] [xat xm2a 0.3] [xat xm2b 0.3]
reach pgate [y nmos 1] [xat xm2a 0.7] [xat xm2b 0.7]
reach pgate [y pmos 0] [xat xm5a 0.3] [xat xm5b 0.3]
reach ib1 [y pmos 1] [xat xm5a 0.7] [xat xm5b 0.7]
reach ib2 [y pmos 2] [xat xm6a 0.7] [xat xm6b 0.7]

# wells and supply rails
paint_box nwell {*}[union $row(pmos,members)]
foreach name {nmos pmos} net {vss vdd} {
    lassign [span $row($name,members)] west east
    set rail_y($net) [rail $net $west $east $row($name,base)]
    set rail_x($net) $west
}

# ports
pin iref metal2 1 [xat xm2a 0.3] [y nmos 0]
pin ib1 metal2 2 [xat xm5a 0.7] [y pmos 1]
pin ib2 metal2 3 [xat xm6a 0.7] [y pmos 2]
pin vdd metal1 4 [expr {$rail_x(vdd) + 100}] $rail_y(vdd)
pin vss metal1 5 [expr {$rail_x(vss) + 100}] $rail_y(vss)

# every column and track must join two things, or a resize has left a piece dangling
foreach item $columns {
    lassign $item net wanted x y0 y1
    if {[joints $net [expr {$x - 90}] $y0 [expr {$x + 90}] $y1] < 2} {error "column $net at $x from $y0 to $y1 joins less than two"}
}
foreach item $tracks {
    lassign $item net y x0 x1
    if {[joints $net [expr {$x0 - 90}] $y [expr {$x1 + 90}] $y] < 2} {error "track $net at $y from $x0 to $x1 joins less than two"}
}

select top cell
gds write [file join $build bias.gds]
quit -noprompt
