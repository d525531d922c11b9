set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
cell_folder capbank_cells

# unit array, bits 4 to 0 and d for the inner dummy, bottom row first
# pairs of units sit point-symmetric about the centre, bit 0 shares its pair with the dummy
set map {
    {3 4 3 4 4 2 4 3}
    {4 2 4 1 0 4 3 4}
    {4 3 4 d 1 4 2 4}
    {3 4 2 4 4 3 4 3}
}
set pitch_x 3400     ;# unit and a channel of three 1.2 um tracks 0.9 um apart (17 um)
set pitch_y 1940     ;# capm 0.84 um apart
set gap 240

# coordinates are in internal units of 5 nm

# a unit with its cell origin on a point
proc place_origin {inst kind x y} {
    lassign [dict get $::dev($kind,shapes) fixed] x0 y0
    place $inst [expr {$x + $x0}] [expr {$y + $y0}] $kind
}

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28 m3 60 m4 60 m5 320}
array set drawn {m1 {} m2 {} m3 {} m4 {} m5 {}}

proc via4 {net x y} {
    shape m4 $net [expr {$x - 120}] [expr {$y - 120}] [expr {$x + 120}] [expr {$y + 120}]
    shape m5 $net [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    paint_box via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
}

# m2 band of a device up to m4, with the m3 between them at its minimum area
proc stack {net x y} {
    via2 $net $x $y
    via3 $net $x $y
    shape m3 $net [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# supply rail on m1 along the bottom side of a row of guard rings, whose contacts are generated
proc ring_rail {net x0 x1 insts} {
    set y 1e9
    foreach inst $insts {set y [expr {min($y, [lindex [fixed $inst] 1])}]}
    shape m1 $net $x0 [expr {$y - 80}] $x1 [expr {$y + 23}]
    return [expr {$y - 30}]
}

# generated cells
set schematic [read_schematic [file join $root spice capbank.spice]]
# the top plate contacts are narrow strips: magic counts the m4 over a mim's bottom plate as
# wiring capacitance on top of the device, which a full contact put across the bank at 4.7 %
foreach {kind inst coverage} {unit xc0_0 10 plate xcf0 5} {
    set params [dict get $schematic $inst]
    generate $kind [dict get $params model] w [dict get $params w] l [dict get $params l] ccov $coverage
}
dict for {name params} $schematic {
    if {![string match *fet* [dict get $params model]]} continue
    set options {viagb 100 viadrn -50 viasrc +50}
    if {[dict get $params nf] == 1} {lappend options botc 0}
    if {[dict get $params w] < 1} {set options {viagb 100 botc 0}}
    lassign [fingers $name $params 1] w nf
    generate $name [dict get $params model] w $w l [dict get $params l] nf $nf {*}$options
}

load capbank -force
box values 0 0 0 0

# unit array with a ring of dummies, columns 0 and 9 and rows 0 and 5 are the ring
set columns 10
set rows 6
set cells {}
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set net out
        if {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1} {
            set bit [lindex $map [expr {$j - 1}] [expr {$i - 1}]]
            if {$bit ne "d"} {set net bit$bit}
        }
        set inst u${i}_$j
        place_origin $inst unit [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
        plates $inst $net out
        lappend cells [list $inst $i $j $net]
    }
}

# bottom plates of a column joined across the row gaps, columns joined along the top row
lassign $dev(u0_0,bottom) bx0 by0 bx1 by1
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$i * $pitch_x}]
    paint_box metal3 [expr {$x + $bx0}] $by0 [expr {$x + $bx1}] [expr {($rows - 1) * $pitch_y + $by1}]
}
set top_row [expr {($rows - 1) * $pitch_y}]
paint_box metal3 $bx0 [expr {$top_row + $by0}] [expr {($columns - 1) * $pitch_x + $bx1}] [expr {$top_row + $by1}]
lappend drawn(m3) [list out $bx0 $by0 [expr {($columns - 1) * $pitch_x + $bx1}] [expr {$top_row + $by1}]]

# dummies: top plate shorted to the bottom plate's m4 strip
foreach item $cells {
    lassign $item inst i j net
    if {$net ne "out"} continue
    lassign $dev($inst,top) tx0 ty0 tx1 ty1
    lassign $dev($inst,strip) sx0
    paint_box metal4 [expr {$tx1 - 20}] [expr {($ty0 + $ty1) / 2 - 200}] [expr {$sx0 + 20}] [expr {($ty0 + $ty1) / 2 + 200}]
}

# buses below the array on m3, 0.8 um wide at a 2.5 um pitch and sum 2 um further off,
# since coupling from a bit node to sum moves the corner at code 0
set bus_nets {bit4 bit3 bit2 bit1 bit0 sum}
set bus_top [expr {$by0 - 280}]
foreach net $bus_nets {
    set bus($net) [expr {$bus_top - 80 - 500 * [lsearch $bus_nets $net]}]
}
set bus(sum) [expr {$bus(sum) - 400}]
set bus_bottom [expr {$bus(sum) - 80}]
set reach_x {}

# top plates: via4 on each plate, an m5 bridge over the channel to its net's m4 track
set nets_of [dict create]
set highest [dict create]
foreach item $cells {
    lassign $item inst i j net
    if {$net eq "out"} continue
    dict lappend nets_of $i $net
    if {![dict exists $highest $i,$net] || [dict get $highest $i,$net] < $j} {dict set highest $i,$net $j}
}
for {set i 1} {$i < $columns - 1} {incr i} {
    set list [lsort -decreasing -unique [dict get $nets_of $i]]
    set k 0
    foreach net $list {
        set x [expr {$i * $pitch_x + 1305 + 420 * $k}]
        set track($i,$net) $x
        set y0 [expr {[dict get $highest $i,$net] * $pitch_y + 160}]
        shape m4 $net [expr {$x - 120}] [expr {$bus($net) - 80}] [expr {$x + 120}] $y0
        via3 $net $x $bus($net)
        dict lappend reach_x $net $x
        incr k
    }
}
foreach item $cells {
    lassign $item inst i j net
    if {$net eq "out"} continue
    lassign $dev($inst,top) tx0 ty0 tx1 ty1
    set y [expr {$j * $pitch_y}]
    set xa [expr {($tx0 + $tx1) / 2}]
    set xb $track($i,$net)
    via4 $net $xa $y
    via4 $net $xb $y
    shape m5 $net [expr {$xa - 160}] [expr {$y - 160}] [expr {$xb + 160}] [expr {$y + 160}]
}

# fixed plates below the buses, right-aligned with the array, four columns of two with their
# bottom plates abutting on m3
lassign [dict get $dev(plate,shapes) fixed] px0 py0 px1 py1
set plate_pitch_y [expr {$py1 - $py0 + 180}]
set plate_m3 [bounds [dict create metal3 [dict get $dev(plate,shapes) metal3]]]
set plate_pitch_x [expr {[lindex $plate_m3 2] - [lindex $plate_m3 0]}]
set array_right [expr {($columns - 1) * $pitch_x + $bx1}]
set plate_left [expr {$array_right - 4 * $plate_pitch_x}]
set plate_base [expr {$bus_bottom - 600 - $plate_pitch_y - ($py1 - $py0)}]
set index 0
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set inst xcf$index
        set x [expr {$plate_left + $c * $plate_pitch_x + $px0 - [lindex $plate_m3 0]}]
        place $inst $x [expr {$plate_base + $r * $plate_pitch_y}] plate
        plates $inst sum out
        set plate($c,$r) $inst
        incr index
    }
}
lassign $dev(xcf0,bottom) fx0 fy0
lassign $dev(xcf7,bottom) a b fx1 fy1
paint_box metal3 $fx0 $fy0 $fx1 $fy1
lappend drawn(m3) [list out $fx0 $fy0 $fx1 $fy1]

# out joins the array down its last ring column, right of where the buses end
shape m3 out [expr {($columns - 1) * $pitch_x + $bx0 + 200}] [expr {$fy1 - 100}] $array_right [expr {$by0 + 100}]

# fixed top plates joined in each column, then up on m4 to the sum bus
for {set c 0} {$c < 4} {incr c} {
    lassign $dev($plate($c,0),top) tx0 ty0 tx1 ty1
    lassign $dev($plate($c,1),top) ux0 uy0 ux1 uy1
    set x [expr {($tx0 + $tx1) / 2}]
    paint_box metal4 [expr {$x - 100}] $ty1 [expr {$x + 100}] $uy0
    shape m4 sum [expr {$x - 120}] [expr {$uy1 - 100}] [expr {$x + 120}] [expr {$bus(sum) + 80}]
    via3 sum $x $bus(sum)
    dict lappend reach_x sum $x
}

# switch rows below the buses: nmos in one deep n-well, pmos, then the code inverters
set slice_x 0
set nmos_top [expr {$bus_bottom - 1500}]
foreach bit {4 3 2 1 0} {
    set width 0
    foreach inst [list xswn$bit xswp$bit xinvn$bit xinvp$bit] {
        set width [expr {max($width, [width $inst])}]
    }
    set slice($bit) [list $slice_x [expr {$slice_x + $width + 1400}]]
    set slice_x [expr {$slice_x + $width + 1400 + $gap}]
}
set base [expr {$nmos_top - [row_height {xswn4 xswn3 xswn2 xswn1 xswn0}]}]
foreach bit {4 3 2 1 0} {
    lassign $slice($bit) x0 x1
    place xswn$bit [expr {$x0 + 300}] $base
}
set nmos_bottom $base
set base [expr {$nmos_bottom - 2000 - [row_height {xswp4 xswp3 xswp2 xswp1 xswp0}]}]
foreach bit {4 3 2 1 0} {
    lassign $slice($bit) x0 x1
    place xswp$bit [expr {$x0 + 300}] $base
}
set pmos_bottom $base
set base [expr {$pmos_bottom - 700 - [row_height {xinvp4}]}]
foreach bit {4 3 2 1 0} {
    lassign $slice($bit) x0 x1
    place xinvp$bit [expr {$x0 + 300}] $base
}
set inverter_p_bottom $base
set base [expr {$inverter_p_bottom - 700 - [row_height {xinvn4}]}]
foreach bit {4 3 2 1 0} {
    lassign $slice($bit) x0 x1
    place xinvn$bit [expr {$x0 + 300}] $base
}
set block_bottom [expr {$base - 600}]

# deep n-well under the nmos, its n-well ring tapped to vdd
set wx0 [expr {[lindex $slice(4) 0] - 200}]
set wx1 [expr {[lindex $slice(0) 1] + 200}]
set wy0 [expr {$nmos_bottom - 400}]
set wy1 [expr {$nmos_top + 400}]
paint_box dnwell $wx0 $wy0 $wx1 $wy1
foreach {a b c d} [list \
    [expr {$wx0 - 100}] [expr {$wy0 - 100}] [expr {$wx1 + 100}] [expr {$wy0 + 240}] \
    [expr {$wx0 - 100}] [expr {$wy1 - 240}] [expr {$wx1 + 100}] [expr {$wy1 + 100}] \
    [expr {$wx0 - 100}] [expr {$wy0 - 100}] [expr {$wx0 + 240}] [expr {$wy1 + 100}] \
    [expr {$wx1 - 240}] [expr {$wy0 - 100}] [expr {$wx1 + 100}] [expr {$wy1 + 100}]] {
    paint_box nwell $a $b $c $d
}
set ty [expr {$wy0 + 70}]
paint_box nsd [expr {$wx0 + 20}] [expr {$ty - 57}] [expr {$wx1 - 20}] [expr {$ty + 57}]
paint_box nsc [expr {$wx0 + 60}] [expr {$ty - 17}] [expr {$wx1 - 60}] [expr {$ty + 17}]
paint_box locali [expr {$wx0 + 40}] [expr {$ty - 40}] [expr {$wx1 - 40}] [expr {$ty + 40}]
for {set x [expr {$wx0 + 100}]} {$x < $wx1 - 100} {incr x 200} {
    mcon $x $ty
}
set supply_x [expr {$wx0 - 400}]
shape m1 vdd $supply_x [expr {$ty - 40}] [expr {$wx1 - 40}] [expr {$ty + 40}]

# switch terminals
foreach bit {4 3 2 1 0} {
    mos xswn$bit d$bit sum bit$bit
    tie xswn$bit even sum
    mos xswp$bit d${bit}b sum bit$bit
}

# supply rails, vdd joined at the left edge
set right [lindex $slice(0) 1]
ring_rail vdd $supply_x $right {xswp4 xswp3 xswp2 xswp1 xswp0}
ring_rail vdd $supply_x $right {xinvp4 xinvp3 xinvp2 xinvp1 xinvp0}
set vss_y [ring_rail vss [expr {$supply_x + 400}] $right {xinvn4 xinvn3 xinvn2 xinvn1 xinvn0}]
shape m1 vdd $supply_x [lindex [fixed xinvp4] 1] [expr {$supply_x + 200}] [expr {$ty + 40}]

# a minimum inverter device: gate out to the left on m1, drain on m2, source to its ring on
# locali because the two strips of a 0.15 um gate are too close for two via1 pads
proc inverter {inst gate drain xg xn} {
    lassign [fixed $inst] fx0 fy0 fx1 fy1
    lassign [centre [lindex [shapes $inst polycont] 0]] xp yp
    shape m1 $gate [expr {$xg - 26}] [expr {$yp - 26}] [expr {$xp + 32}] [expr {$yp + 26}]
    via1 $gate $xg $yp h
    via2 $gate $xg $yp
    set list [strips $inst]
    lassign [centre [lindex $list 0]] xa ya
    lassign [centre [lindex $list 1]] xb yb
    via1 $drain $xa $ya v
    shape m2 $drain [expr {$xn - 37}] [expr {$ya - 32}] [expr {$xa + 32}] [expr {$ya + 32}]
    paint_box locali $xb [expr {$yb - 30}] $fx1 [expr {$yb + 30}]
    return [list $yp $ya]
}

# m3 column with a via2 on each listed m2 point
proc via_column {net x points {end {}}} {
    set ys $points
    if {$end ne {}} {lappend ys $end}
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    shape m3 $net [expr {$x - 40}] [expr {$y0 - 40}] [expr {$x + 40}] [expr {$y1 + 40}]
    foreach y $points {via2 $net $x $y}
}

foreach bit {4 3 2 1 0} {
    lassign [fixed xswn$bit] nx0 ny0 nx1 ny1
    lassign [fixed xswp$bit] px0 py0 px1 py1
    set edge [expr {max($nx1, $px1)}]

    # bit node and sum risers on m4 from the buses, right of both switches
    set xb [expr {$edge + 200}]
    set xs [expr {$xb + 500}]
    foreach inst [list xswn$bit xswp$bit] {
        lassign [fixed $inst] a b c d
        shape m2 bit$bit $c [expr {$dev($inst,odd) - 42}] [expr {$xb + 37}] [expr {$dev($inst,odd) + 42}]
        shape m2 sum $c [expr {$dev($inst,even) - 42}] [expr {$xs + 37}] [expr {$dev($inst,even) + 42}]
    }
    shape m4 bit$bit [expr {$xb - 40}] $dev(xswp$bit,odd) [expr {$xb + 40}] $bus(bit$bit)
    via3 bit$bit $xb $bus(bit$bit)
    stack bit$bit $xb $dev(xswn$bit,odd)
    stack bit$bit $xb $dev(xswp$bit,odd)
    shape m4 sum [expr {$xs - 40}] $dev(xswp$bit,even) [expr {$xs + 40}] $bus(sum)
    via3 sum $xs $bus(sum)
    stack sum $xs $dev(xswn$bit,even)
    stack sum $xs $dev(xswp$bit,even)
    dict lappend reach_x bit$bit $xb
    dict lappend reach_x sum $xs

    # code and its complement on m3 columns left of the switches
    set xg [expr {$nx0 - 300}]
    set xn [expr {$nx0 - 60}]
    set gates {}
    foreach half {top bottom} {
        if {![info exists dev(xswn$bit,gate,$half)]} continue
        set y $dev(xswn$bit,gate,$half)
        shape m2 d$bit [expr {$xg - 40}] [expr {$y - 40}] [expr {$nx0 + 100}] [expr {$y + 40}]
        lappend gates $y
    }
    set gate_bar {}
    foreach half {top bottom} {
        if {![info exists dev(xswp$bit,gate,$half)]} continue
        set y $dev(xswp$bit,gate,$half)
        shape m2 d${bit}b [expr {$xn - 40}] [expr {$y - 40}] [expr {$px0 + 100}] [expr {$y + 40}]
        lappend gate_bar $y
    }
    foreach inst [list xinvp$bit xinvn$bit] {
        lassign [inverter $inst d$bit d${bit}b $xg $xn] yg yd
        lappend gate_bar $yd
    }
    via_column d$bit $xg $gates [expr {$block_bottom + 100}]
    via_column d${bit}b $xn $gate_bar
    set gate_port($bit) [list $xg [expr {$block_bottom + 100}]]
}

# buses across every place they are reached
foreach net $bus_nets {
    set xs [dict get $reach_x $net]
    set y $bus($net)
    shape m3 $net [expr {[tcl::mathfunc::min {*}$xs] - 120}] [expr {$y - 80}] [expr {[tcl::mathfunc::max {*}$xs] + 120}] [expr {$y + 80}]
}

# ports
pin sum metal3 1 [expr {[tcl::mathfunc::max {*}[dict get $reach_x sum]] + 60}] $bus(sum)
pin out metal3 2 [expr {$array_right - 300}] [expr {$by0 - 300}]
foreach bit {0 1 2 3 4} index {3 4 5 6 7} {
    lassign $gate_port($bit) x y
    pin d$bit metal3 $index $x $y
}
pin vdd metal1 8 [expr {$supply_x + 100}] [expr {$ty}]
pin vss metal1 9 [expr {$supply_x + 600}] $vss_y

select top cell
gds write [file join $build capbank.gds]
quit -noprompt
