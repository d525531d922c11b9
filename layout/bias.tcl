if {![info exists block]} {set block bias}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
cell_folder $block

# layout choices, the sizes come from the schematic
# each mirror device splits into two halves for a common-centroid row, the end dummies stay whole
set gap 240          ;# between guard rings in a row (1.2 um)
set rail 200         ;# supply rail under each row (1 um)

# coordinates are in internal units of 5 nm
# devices of the schematic, split as chosen above
set schematic [read_schematic [file join $root spice $block.spice]]
dict for {name params} $schematic {
    set model [dict get $params model]
    if {![string match *fet* $model]} {error "$name: only mos devices are drawn here"}
    set count [expr {[string match xmd* $name] ? 1 : 2}]
    lassign [fingers $name $params $count] w nf
    set names [expr {$count == 1 ? [list $name] : [halves $name]}]
    foreach inst $names {
        generate $inst $model w $w l [dict get $params l] nf $nf viagb 100 viadrn -50 viasrc +50 botc 0
    }
}

load $block -force
box values 0 0 0 0

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28 m3 60}
array set drawn {m1 {} m2 {} m3 {}}

set anchors {}
set columns {}
set tracks {}

proc gate {inst} {set ::dev($inst,gate,top)}
proc band {inst role} {set ::dev($inst,$role)}

# roles from the schematic: in each row a diode, the mirror's outputs in schematic order and the
# end dummies
proc node {name index} {lindex [dict get $::schematic $name nodes] $index}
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

floorplan $rows $channel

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

check_joints

select top cell
gds write [file join $build $block.gds]
quit -noprompt
