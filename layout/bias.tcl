if {![info exists block]} {set block bias}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
file mkdir [file join $build $block]
cd [file join $build $block]
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# layout choices, the sizes come from the schematic
# each mirror device splits into two halves for a common-centroid row, the end dummies stay whole
set gap 240          ;# between guard rings in a row (1.2 um)
set rail 200         ;# supply rail under each row (1 um)

# coordinates are in internal units of 5 nm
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

# devices of the schematic, split as chosen above
set schematic [read_schematic [file join $root spice $block.spice]]
dict for {name params} $schematic {
    set model [dict get $params model]
    if {![string match *fet* $model]} {error "$name: only mos devices are drawn here"}
    set count [expr {[string match xmd* $name] ? 1 : 2}]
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

load $block -force
box values 0 0 0 0

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28 m3 60}
array set drawn {m1 {} m2 {} m3 {}}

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

proc gate {inst} {set ::dev($inst,gate)}
proc band {inst role} {set ::dev($inst,$role)}

# roles from the schematic: in each row a diode, the mirror's outputs in schematic order and the
# end dummies
proc node {name index} {lindex [dict get $::schematic $name nodes] $index}
proc halves {name} {list ${name}a ${name}b}
foreach kind {nmos pmos} {
    set outputs($kind) {}
    set dummies($kind) {}
}
dict for {name params} $schematic {
    set kind [expr {[string match *nfet* [dict get $params model]] ? "nmos" : "pmos"}]
    if {[string match xmd* $name]} {
        lappend dummies($kind) $name
    } elseif {[node $name 0] eq [node $name 1]} {
        if {[info exists diode($kind)]} {error "$name: the $kind row has a diode already"}
        set diode($kind) $name
    } else {
        lappend outputs($kind) $name
    }
}
set reference [node $diode(nmos) 1]
set mirror [node $diode(pmos) 1]

# floorplan, bottom to top: the diode halves in the middle, each output's halves mirrored about
# them, the first output outermost, and a dummy finger at each end
foreach kind {nmos pmos} {
    set pairs {}
    foreach output [lreverse $outputs($kind)] {lappend pairs [halves $output]}
    lappend pairs $dummies($kind)
    dict set rows $kind [list [halves $diode($kind)] $pairs]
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

# terminals: gate, even strips on the source, odd strips on the drain
dict for {name params} $schematic {
    set insts [expr {[string match xmd* $name] ? [list $name] : [halves $name]}]
    foreach inst $insts {mos $inst [node $name 1] [node $name 2] [node $name 0]}
}
foreach name {nmos pmos} net {vss vdd} {
    foreach inst $row($name,members) {tie $inst even $net}
}
foreach inst [concat $dummies(nmos) $dummies(pmos)] {
    set net [node $inst 2]
    tie $inst odd $net
    column $net [xat $inst 0.5] [band $inst odd] [gate $inst]
}

# nmos row: gates and the reference drains on iref, the output drains on pgate
foreach inst [halves $diode(nmos)] {column $reference [xat $inst 0.3] [band $inst odd] [y nmos 0]}
foreach output $outputs(nmos) {
    foreach inst [halves $output] {
        column $reference [xat $inst 0.3] [gate $inst] [y nmos 0]
        column [node $output 0] [xat $inst 0.7] [band $inst odd] [y nmos 1]
    }
}

# pmos row: gates and the diode drains on pgate, one track for each output
foreach inst [halves $diode(pmos)] {column $mirror [xat $inst 0.3] [band $inst odd] [y pmos 0]}
foreach output $outputs(pmos) {
    foreach inst [halves $output] {column $mirror [xat $inst 0.3] [gate $inst] [y pmos 0]}
}
set k 0
foreach output $outputs(pmos) {
    incr k
    foreach inst [halves $output] {column [node $output 0] [xat $inst 0.7] [band $inst odd] [y pmos $k]}
}

# pgate rises from the nmos channel through the gap between the diode halves
column $mirror 0 [y nmos 1] [y pmos 0]

lassign [halves [lindex $outputs(nmos) 0]] west east
reach $reference [y nmos 0] [xat $west 0.3] [xat $east 0.3]
reach $mirror [y nmos 1] [xat $west 0.7] [xat $east 0.7]
lassign [halves [lindex $outputs(pmos) 0]] west east
reach $mirror [y pmos 0] [xat $west 0.3] [xat $east 0.3]
set k 0
foreach output $outputs(pmos) {
    incr k
    lassign [halves $output] west east
    reach [node $output 0] [y pmos $k] [xat $west 0.7] [xat $east 0.7]
    set ends([node $output 0]) [list [xat $west 0.7] [y pmos $k]]
}
set ends($reference) [list [xat [lindex [halves [lindex $outputs(nmos) 0]] 0] 0.3] [y nmos 0]]

# wells and supply rails
paint_box nwell {*}[union $row(pmos,members)]
foreach name {nmos pmos} net {vss vdd} {
    lassign [span $row($name,members)] west east
    set rail_y($net) [rail $net $west $east $row($name,base)]
    set rail_x($net) $west
    set ends($net) [list [expr {$west + 100}] $rail_y($net)]
}

# ports, in the schematic's order
set index 0
foreach port $ports {
    incr index
    if {![info exists ends($port)]} {error "port $port has no metal"}
    pin $port [expr {[info exists rail_y($port)] ? "metal1" : "metal2"}] $index {*}$ends($port)
}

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
gds write [file join $build $block.gds]
quit -noprompt
