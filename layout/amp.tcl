set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]
cell_folder cells

# layout choices, the sizes come from the schematic
# a mos splits into parallel pieces, a resistor into series segments
# a chain of unit resistors gets one segment per unit unless listed here
set pieces {xm1 2 xm2 2 xm61 2 xm62 2 xm19 2 xra 16 xrb 16}
set gap 240          ;# between guard rings in a row (1.2 um)
set rail 200         ;# supply rail under each row (1 um)
set plate_gap 400    ;# between the two miller plates of a side (2 um)

# coordinates are in internal units of 5 nm
# resistors NAME_0 .. NAME_k in series become one device NAME of k + 1 units
proc merge_chains {devices} {
    set chains [dict create]
    dict for {name params} $devices {
        if {[regexp {^(\w+)_(\d+)$} $name -> base index] && [string match *res* [dict get $params model]]} {
            dict set chains $base $index $params
        }
    }
    dict for {base units} $chains {
        if {[dict exists $devices $base]} {error "$base is both a device and a chain"}
        set count [dict size $units]
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $units $index]} {error "${base}_$index missing from its chain"}
            set unit [dict get $units $index]
            if {$index == 0} {
                set first $unit
                set previous [lindex [dict get $unit nodes] 0]
            }
            lassign [dict get $unit nodes] plus minus body
            if {$plus ne $previous} {error "${base}_$index does not follow ${base}_[expr {$index - 1}]"}
            foreach key {model w l} {
                if {[dict get $unit $key] ne [dict get $first $key]} {error "${base}_$index differs from ${base}_0 in $key"}
            }
            set previous $minus
            dict unset devices ${base}_$index
        }
        set params $first
        dict set params nodes [list [lindex [dict get $first nodes] 0] $previous $body]
        dict set params units $count
        dict set devices $base $params
    }
    return $devices
}

# devices of the schematic, split as chosen above
set schematic [merge_chains [read_schematic [file join $root spice amp.spice]]]
dict for {name params} $schematic {
    set model [dict get $params model]
    set count [expr {[dict exists $pieces $name] ? [dict get $pieces $name] : 1}]
    if {[string match *fet* $model]} {
        lassign [fingers $name $params $count] w nf
        set l [dict get $params l]
        set options {viagb 100 viadrn -50 viasrc +50}
        if {$l >= 0.26 || $nf == 1} {lappend options botc 0}
        set names [expr {$count == 1 ? [list $name] : [halves $name]}]
        foreach inst $names {
            generate $inst $model w $w l $l nf $nf {*}$options
        }
    } elseif {[string match *res* $model]} {
        set w [dict get $params w]
        set l [dict get $params l]
        if {[dict exists $params units]} {
            set units [dict get $params units]
            if {![dict exists $pieces $name]} {set count $units}
            set l [expr {$l * $units}]
        }
        set l [expr {round(double($l) / $count * 100.0) / 100.0}]
        set width [string map {. p} [format %.2f $w]]
        generate $name ${model}_$width l $l nx $count viagb 100
    } else {
        generate $name $model w [dict get $params w] l [dict get $params l]
    }
}

load amp -force
box values 0 0 0 0

# drawn shapes by layer and net, checked for spacing to other nets
array set spacing {m1 28 m2 28 m3 60 m4 60}
array set drawn {m1 {} m2 {} m3 {} m4 {}}

set anchors {}
set columns {}
set tracks {}

# resistor heads, bottom and top of each segment from left to right
proc heads {inst} {
    set result {}
    set list [shapes $inst xpolycontact]
    set list [lsort -integer -index 1 $list]
    set list [lsort -integer -index 0 $list]
    foreach {bottom top} $list {lappend result [centre $bottom] [centre $top]}
    return $result
}

# series chain: joins the segments with m1 and returns the two free heads
proc chain {inst net} {
    set list [heads $inst]
    set count [expr {[llength $list] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $list [expr {2 * $i + $end}]] xa y
        lassign [lindex $list [expr {2 * ($i + 1) + $end}]] xb
        shape m1 $net.$i [expr {$xa - 40}] [expr {$y - 100}] [expr {$xb + 40}] [expr {$y + 100}]
    }
    set last [expr {($count - 1) % 2 == 0 ? 1 : 0}]
    return [list [lindex $list 0] [lindex $list [expr {2 * ($count - 1) + $last}]]]
}

# a head brought up to m2
proc head {net point} {
    lassign $point x y
    via1 $net $x $y v
    shape m2 $net [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# floorplan, bottom to top
set rows {
    bottom {{xcra xra xrb xcrb} {{xmbc3 xms1} {xmbc2 xms2} {xmr2 {}} {xmr1 {}} {xm19a xm19b}}}
    bias   {{xrd xm0} {{xm9 xm10} {xm111 xm112} {xm14 xm15} {xmbp xmbc} {xmb xms3} {xm16 xrs3}}}
    input  {{xm1a xm2a xm2b xm1b} {{xm61b xm62b} {xm51 xm52} {xm61a xm62a} {xr61 xr62}}}
    load   {{xm17 xm12 xm12c xm13c xm13 xm18} {{xm71 xm72} {xm41 xm42} {xm31 xm32} {xm81 xm82}}}
}
# channel heights: tracks at a 0.6 um pitch, and the capacitors 1.34 um clear of other metal3
set channel {bottom 1100 bias 1000 input 1480 load 640}

floorplan $rows $channel

# band to band across the gap between two neighbours, a left of b
proc link {net a rolea b roleb} {
    global dev
    lassign [fixed $a] ax0 ay0 ax1
    lassign [fixed $b] bx0
    set ya $dev($a,$rolea)
    set yb $dev($b,$roleb)
    set x [expr {($ax1 + $bx0) / 2}]
    shape m2 $net $ax1 [expr {$ya - 42}] [expr {$x + 40}] [expr {$ya + 42}]
    shape m2 $net [expr {$x - 40}] [expr {min($ya, $yb) - 42}] [expr {$x + 40}] [expr {max($ya, $yb) + 42}]
    shape m2 $net [expr {$x - 40}] [expr {$yb - 42}] $bx0 [expr {$yb + 42}]
}

# m1 from a head to the top side of its own guard ring
proc to_ring {inst point net} {
    lassign $point x y
    lassign [fixed $inst] x0 y0 x1 y1
    shape m1 $net [expr {$x - 40}] $y [expr {$x + 40}] [expr {$y1 + 23}]
    mcon $x $y1
}

proc inside {inst x} {
    lassign [fixed $inst] x0 y0 x1 y1
    expr {$x - 100 > $x0 && $x + 100 < $x1}
}
proc bottom {inst} {lindex [fixed $inst] 1}
proc middle {inst} {expr {([lindex [fixed $inst] 1] + [lindex [fixed $inst] 3]) / 2}}

# terminals: gate, even strips, odd strips
mos xm0 ibias vss tail
tie xm0 even vss
foreach inst {xm1a xm1b} {mos $inst inp tail b1}
foreach inst {xm2a xm2b} {mos $inst inn tail b2}
foreach inst {xmb xmbp xmbc xm16 xm111 xm112} net {ibias vbp vbc cmtail3 cmtail1 cmtail2} {
    mos $inst ibias vss $net
    tie $inst even vss
}
mos xms3 vsink sinks vsink
mos xm9 sense cmtail1 steer
mos xm10 vcm cmtail2 steerref
mos xm14 sense cmtail3 cmmir
mos xm15 vcm cmtail3 cmint
foreach inst {xm17 xm18 xm12 xm13 xm19a xm19b xmr1 xms1 xmbc2} gate {cmmir cmmir steer steerref cmint cmint vbp vbp vbc} \
        net {cmmir cmint steerb refb steer steer repb sinkb biasx} {
    mos $inst $gate vdd $net
    tie $inst even vdd
}
mos xm12c vbc steerb steer
mos xm13c vbc refb steerref
mos xmr2 vbc repb vbp
mos xmbc3 vbc biasx vbc
mos xms2 vbc sinkb vsink
foreach {a b net rolea roleb} {
    xmr1 xmr2 repb odd even   xmbc2 xmbc3 biasx odd even   xms1 xms2 sinkb odd even
    xm12 xm12c steerb odd even   xm13c xm13 refb even odd
} {link $net $a $rolea $b $roleb}

# wells and supply rails

set pmos_groups {{xm19a xmr1 xmr2 xmbc2 xmbc3} {xms1 xms2 xm19b}}
lappend pmos_groups $row(load,members)
foreach group $pmos_groups {paint_box nwell {*}[union $group]}

# compensation capacitors over the cascodes, two plates a side from the inner edges outward
set base [expr {$row(load,top) + [dict get $channel load]}]
set x [lindex [fixed xm71] 2]
foreach inst {xcc1a xcc1b} {
    set x [expr {$x - [width $inst]}]
    place $inst $x $base
    set x [expr {$x - $plate_gap}]
}
set x [lindex [fixed xm72] 0]
foreach inst {xcc2a xcc2b} {
    place $inst $x $base
    set x [expr {$x + [width $inst] + $plate_gap}]
}
foreach inst {xcc1a xcc1b xcc2a xcc2b} top {b1 b1 b2 b2} bottom {outp outp outn outn} {
    plates $inst $top $bottom
}

# bottom plates of a side joined on m3 across the gap
foreach {left right net} {xcc1b xcc1a outp xcc2a xcc2b outn} {
    lassign $dev($left,bottom) x0 y0 x1 y1
    shape m3 $net $x1 $y0 [lindex $dev($right,bottom) 0] $y1
}
plates xcra sense senp
plates xcrb sense senn

# both halves of the core, the right one mirrored
proc half {map} {
    global dev port
    foreach {key value} $map {set $key $value}

    mos $m81 vbp vdd $out
    mos $m31 vbp vdd $b
    mos $m41 steer vdd $b
    mos $m71 vbc $b $a
    mos $m61a vsink $s $a
    mos $m61b vsink $s $a
    mos $m51 $a vss $out
    foreach inst [list $m81 $m31 $m41] {tie $inst even vdd}
    tie $m51 even vss

    # node a: one column from the inner sink to the cascode where they overlap, a track for the rest
    set xa [xat $m61b 0.163]
    if {[inside $m71 $xa]} {
        set xc [column $a $xa [bottom $m61b] [top $m71]]
    } else {
        set xa [column $a $xa [bottom $m61b] [y input 0]]
        set xc [column $a [xat $m71 0.42] [y input 0] [top $m71]]
    }
    set xg [column $a [xat $m51 0.15] [y input 0] [middle $m51]]
    set xs [column $a [xat $m61a 0.13] [bottom $m61a] [y input 0]]
    reach $a [y input 0] $xa $xc $xg $xs

    # node b: loads down to the channel, cascode source up to both plates
    set xb [xat $m71 0.185]
    set yb [y input $bk]
    track $b $yb [xat $m31 0.2] [xat $far 0.15]
    column $b [xat $m31 0.2] $yb [top $m31]
    column $b [xat $m41 0.5] $yb [top $m41]
    column $b $xb $yb [y load 1]
    via3 $b $xb [y load 1]
    lassign $cc inner outer
    # the plates meet below the capacitors, because the bottom plate strip of the left one lies between them
    lassign $dev($inner,top) px0 py0 px1 py1
    shape m4 $b [expr {$xb - 40}] [y load 1] [expr {$xb + 40}] [expr {$py0 + 100}]
    lassign [centre $dev($outer,top)] xt
    shape m4 $b [expr {min($xb, $xt) - 40}] [expr {[y load 1] - 40}] [expr {max($xb, $xt) + 40}] [expr {[y load 1] + 40}]
    shape m4 $b [expr {$xt - 40}] [y load 1] [expr {$xt + 40}] [expr {$py0 + 100}]

    # output: second stage drain up through its load where they overlap, then to the bottom plate
    set xo [column $out [xat $m51 0.5] [bottom $m51] [y load 0]]
    set xl $xo
    if {![inside $m81 $xo]} {set xl [column $out [xat $m81 0.5] [bottom $m81] [y load 0]]}
    lassign $dev($outer,bottom) qx0 qy0 qx1 qy1
    set xq [expr {$qx1 < 0 ? $qx0 + 60 : $qx1 - 60}]
    set xq [column $out $xq [y load 0] [expr {$qy0 + 100}]]
    anchor $out $xq [expr {$qy0 + 100}]
    reach $out [y load 0] $xo $xl $xq
    set port($out) $xo

    # sink degeneration
    set ends [chain $r $s]
    head $s [lindex $ends 0]
    set ring [lindex $ends 1]
    to_ring $r $ring vss
    set xr [lindex [lindex $ends 0] 0]
    track $s [y bias 4] $xr [xat $m61b 0.247]
    column $s $xr [y bias 4] [lindex [lindex $ends 0] 1]
    column $s [xat $m61a 0.21] [y bias 4] [top $m61a]
    column $s [xat $m61b 0.247] [y bias 4] [top $m61b]

    # gates
    column vsink [xat $m61a 0.3] [y bias 5] [top $m61a]
    column vsink [xat $m61b 0.33] [y bias 5] [top $m61b]
    column vbp [xat $m31 0.8] [y input 5] [top $m31]
    column vbp [xat $m81 0.15] [y input 5] [top $m81]
    column steer [xat $m41 0.86] [y input 7] [top $m41]
    column vbc [xat $m71 0.857] [y input 6] [top $m71]
}

half {m81 xm81 m31 xm31 m41 xm41 m71 xm71 m61a xm61a m61b xm61b m51 xm51 r xr61 cc {xcc1a xcc1b}
      a a1 b b1 bk 1 far xm1b s s61 out outp}
half {m81 xm82 m31 xm32 m41 xm42 m71 xm72 m61a xm62a m61b xm62b m51 xm52 r xr62 cc {xcc2a xcc2b}
      a a2 b b2 bk 2 far xm2a s s62 out outn}

# input pair, abba: drains up to node b, gates to the input tracks, sources down to the tail
foreach inst {xm1a xm2a xm2b xm1b} b {b1 b2 b2 b1} k {1 2 2 1} g {inp inn inn inp} kg {3 4 4 3} {
    column $b [xat $inst 0.15] [bottom $inst] [y input $k]
    column $g [xat $inst 0.3] [middle $inst] [y input $kg]
    column tail [xat $inst 0.85] [y bias 4] [top $inst]
}
track inp [y input 3] [xat xm1a 0.3] [xat xm1b 0.3]
track inn [y input 4] [xat xm2a 0.3] [xat xm2b 0.3]
track tail [y bias 4] [xat xm1a 0.85] [xat xm1b 0.85]
column tail 0 [bottom xm0] [y bias 4]
column ibias [xat xm0 0.18] [middle xm0] [y bias 0]

# bias row, gates up to the ibias track
track ibias [y bias 0] [xat xm16 0.7] [xat xmbc 0.85]
foreach inst {xm16 xmb xmbp xm111 xm112 xmbc} fraction {0.7 0.5 0.85 0.55 0.55 0.85} {
    column ibias [xat $inst $fraction] [bottom $inst] [y bias 0]
}

# cmfb pairs and tails
reach sense [y bottom 0] [xat xm14 0.18] [xat xm9 0.2] [xat xcra 0.5] [xat xcrb 0.5]
track cmtail1 [y bottom 6] [xat xm111 0.21] [xat xrd 0.5]
track cmtail3 [y bottom 7] [xat xm16 0.25] [xat xm15 0.15]
track cmtail2 [y bias 2] [xat xrd 0.5] [xat xm112 0.21]
track vcm [y bias 1] [xat xm10 0.81] [xat xm15 0.85]
foreach inst {xm9 xm14} fraction {0.2 0.18} {
    column sense [xat $inst $fraction] [y bottom 0] [top $inst]
}
foreach inst {xm10 xm15} fraction {0.81 0.85} {
    column vcm [xat $inst $fraction] [middle $inst] [y bias 1]
}
column cmtail1 [xat xm9 0.8] [y bottom 6] [top xm9]
column cmtail1 [xat xm111 0.21] [y bottom 6] [top xm111]
column cmtail2 [xat xm10 0.2] [bottom xm10] [y bias 2]
column cmtail2 [xat xm112 0.21] [bottom xm112] [y bias 2]
column cmtail3 [xat xm14 0.82] [y bottom 7] [top xm14]
column cmtail3 [xat xm15 0.15] [y bottom 7] [top xm15]
column cmtail3 [xat xm16 0.25] [y bottom 7] [top xm16]
lassign [chain xrd cmtail] low high
head cmtail1 $low
head cmtail2 $high
column cmtail1 [lindex $low 0] [y bottom 6] [lindex $low 1]
column cmtail2 [lindex $high 0] [lindex $high 1] [y bias 2]

# sink bias, the diode and its resistor
lassign [chain xrs3 sinks] low high
head sinks $low
to_ring xrs3 $high vss
track sinks [y bottom 6] [xat xms3 0.75] [lindex $low 0]
column sinks [xat xms3 0.75] [y bottom 6] [top xms3]
column sinks [lindex $low 0] [y bottom 6] [lindex $low 1]
track vsink [y bias 5] [xat xm61a 0.3] [xat xm62a 0.3]
set x [column vsink [xat xms3 0.33] [y bottom 5] [y bias 5]]
set xd [column vsink [xat xms2 0.6] [bottom xms2] [y bottom 5]]
reach vsink [y bottom 5] $x $xd

# long bias nets: one column through the rows from each source
reach vbp [y bottom 1] [xat xmr1 0.5] [xat xms1 0.7] [xat xmbp 0.5]
reach vbc [y bottom 2] [xat xmr2 0.25] [xat xms2 0.25] [xat xmbc 0.5]
track steer [y bottom 3] [xat xm19a 0.5] [xat xm19b 0.5]
track cmint [y bottom 4] [xat xm19a 0.4] [xat xm19b 0.4]
track vbp [y input 5] [xat xm81 0.15] [xat xm82 0.15]
track steer [y input 7] [xat xm41 0.86] [xat xm42 0.86]

# nets that cross the input row jog to a gap between its devices
proc gap {left right} {expr {([lindex [fixed $left] 2] + [lindex [fixed $right] 0]) / 2}}
# vbp and vbc run out past the inner gaps, so they jog on a higher track. steer and steerref
# pass 1.1 um off the middle of their gaps, clear of the node-a columns above the pair
foreach {net source start left right k jog shift} {
    vbp xmbp 1 xm51 xm61b 5 6 0   cmmir xm14 {} xm61b xm1a 8 3 0   steer xm9 3 xm1a xm2a 7 3 220
    steerref xm10 {} xm2b xm1b 10 3 -220   cmint xm15 4 xm1b xm62b 9 3 0   vbc xmbc 2 xm62b xm52 6 6 0
} {
    set low [expr {$start eq {} ? [bottom $source] : [y bottom $start]}]
    set x [column $net [xat $source 0.5] $low [y bias $jog]]
    set through [expr {[gap $left $right] + $shift}]
    track $net [y bias $jog] $x $through
    column $net $through [y bias $jog] [y input $k]
}
track vbc [y input 6] [xat xm71 0.857] [expr {max([xat xm72 0.857], [gap xm62b xm52])}]

# bottom row pmos
foreach inst {xmr1 xms1} fraction {0.5 0.7} {column vbp [xat $inst $fraction] [bottom $inst] [y bottom 1]}
column vbp [xat xmr2 0.75] [bottom xmr2] [y bottom 1]
foreach inst {xmr2 xmbc2 xmbc3 xms2} fraction {0.25 0.5 0.5 0.25} {
    column vbc [xat $inst $fraction] [bottom $inst] [y bottom 2]
}
foreach inst {xm19a xm19b} {
    column steer [xat $inst 0.5] [bottom $inst] [y bottom 3]
    column cmint [xat $inst 0.4] [bottom $inst] [y bottom 4]
}

# common-mode sense: both strings meet in the middle, capacitors beside them
foreach inst {xra xrb} outer {senp senn} {
    lassign [chain $inst $outer] first last
    if {$inst eq "xra"} {lassign [list $first $last] far near} else {lassign [list $last $first] far near}
    head sense $near
    column sense [lindex $near 0] [lindex $near 1] [y bottom 0]
    head $outer $far
    via2 $outer {*}$far
    set cap [expr {$inst eq "xra" ? "xcra" : "xcrb"}]
    lassign $dev($cap,bottom) x0 y0 x1 y1
    lassign $far xf yf
    if {$xf > $x1} {shape m3 $outer [expr {$x1 - 100}] [expr {$yf - 40}] $xf [expr {$yf + 40}]} \
    else {shape m3 $outer $xf [expr {$yf - 40}] [expr {$x0 + 100}] [expr {$yf + 40}]}
    lassign $dev($cap,top) x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {$y1 + 400}]
    shape m4 sense [expr {$xc - 40}] [expr {$y1 - 100}] [expr {$xc + 40}] [expr {$yc + 40}]
    via3 sense $xc $yc
    column sense $xc $yc [y bottom 0]
}

# centre of the load row: cmfb mirror and steer diodes
track cmmir [y input 8] [gap xm61b xm1a] [xat xm18 0.25]
track cmint [y input 9] [xat xm18 0.7] [gap xm1b xm62b]
track steerref [y input 10] [xat xm13c 0.75] [gap xm2b xm1b]
column cmmir [xat xm17 0.5] [y input 8] [top xm17]
column cmmir [xat xm18 0.25] [y input 8] [top xm18]
column cmint [xat xm18 0.7] [y input 9] [top xm18]
column steer [xat xm12 0.5] [y input 7] [top xm12]
column steer [xat xm12c 0.75] [y input 7] [top xm12c]
column steerref [xat xm13 0.5] [y input 10] [top xm13]
column steerref [xat xm13c 0.75] [y input 10] [top xm13c]
foreach inst {xm12c xm13c} {column vbc [xat $inst 0.3] [y input 6] [top $inst]}

# supplies: a trunk pair on each side, m1 rails under the rows
set all {}
foreach name {bottom bias input load} {set all [concat $all $row($name,members)]}
lassign [span $all] west east
set trunks [list vss [expr {$west - 300}] vdd [expr {$west - 600}] vss [expr {$east + 300}] vdd [expr {$east + 600}]]
set taps {}
foreach {name net} {load vdd input vss bias vss} {
    set y [rail $net [expr {$west - 700}] [expr {$east + 700}] $row($name,base)]
    lappend taps $net $y
}
set y [rail vdd [expr {$west - 700}] [lindex [span {xmbc3}] 1] $row(bottom,base)]
rail vdd [lindex [span {xms1}] 0] [expr {$east + 700}] $row(bottom,base)
lappend taps vdd $y
lassign [span {xra xrb}] x0 x1
rail vss $x0 $x1 $row(bottom,base)
set low [expr {$row(bottom,base) - $rail}]
set high [expr {$row(load,base) + 23}]
foreach {net x} $trunks {
    shape m3 $net [expr {$x - 100}] $low [expr {$x + 100}] $high
    foreach {tap y} $taps {
        if {$tap ne $net} continue
        shape m2 $net [expr {$x - 87}] [expr {$y - 37}] [expr {$x + 87}] [expr {$y + 37}]
        foreach dx {-50 50} {
            via1 $net [expr {$x + $dx}] $y h
            via2 $net [expr {$x + $dx}] $y
        }
    }
}

# resistor rings of the sense strings join the bias row rail
foreach inst {xra xrb} {
    lassign [fixed $inst] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    mcon $x $y1
    shape m1 vss [expr {$x - 100}] [expr {$y1 - 23}] [expr {$x + 100}] $row(bias,base)
}

# ports
pin inp metal2 1 [xat xm1a 0.3] [y input 3]
pin inn metal2 2 [xat xm2a 0.3] [y input 4]
pin outp metal2 3 $port(outp) [y load 0]
pin outn metal2 4 $port(outn) [y load 0]
foreach cap {xcra xcrb} net {senp senn} index {5 6} {
    lassign $dev($cap,bottom) x0 y0 x1 y1
    shape m3 $net [expr {$x0 + 100}] [expr {$y0 + 100}] [expr {$x0 + 300}] [expr {$y0 + 300}]
    pin $net metal3 $index [expr {$x0 + 200}] [expr {$y0 + 200}]
}
pin vcm metal2 7 [xat xm10 0.81] [y bias 1]
pin ibias metal2 8 [xat xm16 0.7] [y bias 0]
pin vdd metal3 9 [lindex $trunks 3] [expr {$high - 100}]
pin vss metal3 10 [lindex $trunks 1] [expr {$high - 100}]

check_joints 90

select top cell
gds write [file join $build amp.gds]
quit -noprompt
