set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout common.tcl]
set build [file join $root build layout]

# the leaves keep their own gds on output
gds readonly true
foreach leaf {amp capbank resistors bias} {gds read [file join $build $leaf.gds]}
load filter -force
snap internal
box values 0 0 0 0

# coordinates are in um, the second loop is the first turned about the middle of the resistor row
set a1 0.0
set bank_y [expr {104.92 + 16 + 78.915}]
set yr [expr {$bank_y + 53.115 + 16 + 20.775}]
set bank_x 163.345
set turn 0

proc u {v} {expr {int(round($v * 200))}}

proc at {x y} {
    if {$::turn} {return [list [expr {-$x}] [expr {2 * $::yr - $y}]]}
    return [list $x $y]
}

# orthogonal path of one width through its corners
proc bar {layer w args} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        lassign [at $x0 $y0] x0 y0
        lassign [at $x1 $y1] x1 y1
        paint_box $layer [u [expr {min($x0, $x1) - $h}]] [u [expr {min($y0, $y1) - $h}]] \
            [u [expr {max($x0, $x1) + $h}]] [u [expr {max($y0, $y1) + $h}]]
    }
}

proc via {x y from to} {
    lassign [at $x $y] x y
    lift [u $x] [u $y] $from $to
}

proc place {name cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $name
}

# floorplan: a1, its banks, the resistor row, the second banks, a2 turned
place xa1 amp 0 0 $a1
place xc1p capbank 0 [expr {-$bank_x}] $bank_y
place xc1n capbank h $bank_x $bank_y
place xres resistors 0 -161.11 $yr
place xc2p capbank v [expr {-$bank_x}] [expr {2 * $yr - $bank_y}]
place xc2n capbank 180 $bank_x [expr {2 * $yr - $bank_y}]
place xa2 amp 180 0 [expr {2 * $yr}]
set bias_x 194.0
set bias_y [expr {$yr + 5}]
place xbias bias 0 $bias_x $bias_y

# edge columns, the same on both sides: rails outside, code trunk inside
set edge 254.0
set vdd_rail 252.0
set vss_rail 246.0
set bottom -14.0
set top [expr {2 * $yr + 14}]
array set trunk {4 235.0 3 233.0 2 231.0 1 229.0 0 227.0}
array set column {ib1 237.5 ib2 239.5 vcm 241.5}

# one loop: amp, its two banks and their code lines; drawn twice
proc loop {} {
    global bank_y bank_x trunk

    # summing nodes from the amp inputs to the fixed plates nearest the middle
    set strap 17.325
    via -34.09 60.66 3 4
    bar metal4 0.8 -34.09 60.66 -12.5 60.66 -12.5 115
    via -12.5 115 4 5
    bar metal5 1.6 -12.5 115 [expr {-$strap}] 115 [expr {-$strap}] [expr {$bank_y - 66.5}]
    via [expr {-$strap}] [expr {$bank_y - 66.5}] 4 5
    via -8.05 61.26 3 4
    bar metal4 0.8 -8.05 61.26 -8.05 115
    via -8.05 115 4 5
    bar metal5 1.6 -8.05 115 $strap 115 $strap [expr {$bank_y - 66.5}]
    via $strap [expr {$bank_y - 66.5}] 4 5

    # outputs cross side by side under the banks to the outer ring column of the other side
    set ring [expr {$bank_x - 2.27}]
    foreach side {-1 1} y {108 111.2} {
        set xo [expr {114.61 * $side}]
        via $xo 77.92 3 4
        bar metal4 0.8 $xo -3 $xo $y
        via $xo $y 4 5
        bar metal5 1.6 $xo $y [expr {-$side * $ring}] $y [expr {-$side * $ring}] $bank_y
        via [expr {-$side * $ring}] $bank_y 4 5

        # the cmfb sense plate's m4 strip leaves the amp downwards
        set xs [expr {$side < 0 ? -19.97 : 32.77}]
        bar metal4 0.48 $xs 0.1 $xs -3
        via $xs -3 4 5
        via $xo -3 4 5
        bar metal5 1.6 $xs -3 $xo -3
    }

    # amp supply trunks to the rails on both sides
    foreach side {-1 1} {
        foreach net {vdd vss} xt {208.88 207.38} y {20 30} {
            set rail [set ::${net}_rail]
            via [expr {$side * $xt}] $y 3 5
            bar metal5 1.6 [expr {$side * $xt}] $y [expr {$side * $rail}] $y
            via [expr {$side * $rail}] $y 4 5
        }
    }

    # bank supplies: m1 out past the bank edge, then up and across to the rails
    foreach side {-1 1} {
        set xe [expr {$side * ($bank_x + 7)}]
        foreach net {vdd vss} yb {-43.725 -76.365} x1 {-2.5 -0.5} {
            set y [expr {$bank_y + $yb}]
            bar metal1 0.3 [expr {$side * ($bank_x - $x1)}] $y $xe $y
            via $xe $y 1 5
            set rail [set ::${net}_rail]
            bar metal5 1.6 $xe $y [expr {$side * $rail}] $y
            via [expr {$side * $rail}] $y 4 5
        }
    }

    # code lines down from the banks' bottom edge, across to the trunk of their side
    foreach side {-1 1} {
        foreach bit {4 3 2 1 0} xp {0 13.18 24.44 34.74 44.52} {
            set x [expr {$side * ($bank_x - $xp)}]
            set y [expr {108 + 1.6 * (4 - $bit)}]
            bar metal3 0.4 $x [expr {$bank_y - 78.9}] $x $y
            via $x $y 3 4
            bar metal4 0.8 $x $y [expr {$side * $trunk($bit)}] $y
        }
    }
}

loop
set turn 1
loop
set turn 0

# resistor row: each tap drops a via2 on its track and leaves on m3
proc tap {x track y} {
    set yt [expr {$::yr + $track}]
    via $x $yt 2 3
    bar metal3 0.4 $x $yt $x $y
    via $x $y 3 5
}
set lane 15.345
set ring [expr {$bank_x - 2.27}]
set top_row [expr {$bank_y + 48.5}]

# first loop below the row: summing resistors to the lane over the bank's last column
foreach side {-1 1} {
    tap [expr {$side * 152}] -18.775 262
    bar metal5 1.6 [expr {$side * 152}] 262 [expr {$side * $lane}] 262 [expr {$side * $lane}] [expr {$bank_y - 25}] [expr {$side * 17.325}] [expr {$bank_y - 25}]
    via [expr {$side * 17.325}] [expr {$bank_y - 25}] 4 5
    tap [expr {$side * $ring}] -19.375 [expr {$bank_y + 55.5}]
    bar metal5 1.6 [expr {$side * $ring}] [expr {$bank_y + 55.5}] [expr {$side * $ring}] $top_row
    via [expr {$side * $ring}] $top_row 4 5
}

# second loop above the row, its summing taps 1.5 um nearer the middle than the first loop's
foreach side {-1 1} {
    set x [expr {$side * 150.5}]
    set y [expr {2 * $yr - 262}]
    tap $x -19.975 $y
    bar metal5 1.6 $x $y [expr {$side * $lane}] $y [expr {$side * $lane}] [expr {2 * $yr - $bank_y + 25}] [expr {$side * 17.325}] [expr {2 * $yr - $bank_y + 25}]
    via [expr {$side * 17.325}] [expr {2 * $yr - $bank_y + 25}] 4 5
}

# the row gives the second loop's outputs at the wrong ends: they cross in the middle, one on m4
set col9 [expr {$bank_x - 155.27}]
set edge2 [expr {2 * $yr - $bank_y - 53.115}]
set bridge [expr {2 * $yr - $top_row}]
tap 11.5 -20.575 [expr {$edge2 - 5.5}]
bar metal5 1.6 11.5 [expr {$edge2 - 5.5}] [expr {-$col9}] [expr {$edge2 - 5.5}] [expr {-$col9}] $bridge
via [expr {-$col9}] $bridge 4 5
set yt [expr {$yr - 20.575}]
via -11.5 $yt 2 3
bar metal3 0.4 -11.5 $yt -11.5 [expr {$edge2 - 9}]
via -11.5 [expr {$edge2 - 9}] 3 4
bar metal4 0.8 -11.5 [expr {$edge2 - 9}] $col9 [expr {$edge2 - 9}] $col9 [expr {$edge2 - 2}]
via $col9 [expr {$edge2 - 2}] 4 5
bar metal5 1.6 $col9 [expr {$edge2 - 2}] $col9 $bridge
via $col9 $bridge 4 5

# resistor row substrate ring to vss
set yv [expr {$yr + 8}]
bar metal1 0.3 -161.1 $yv -164.1 $yv
via -164.1 $yv 1 5
bar metal5 1.6 -164.1 $yv [expr {-$vss_rail}] $yv
via [expr {-$vss_rail}] $yv 4 5

# rails, straps and code trunks
foreach side {-1 1} {
    bar metal4 4 [expr {$side * $vdd_rail}] [expr {$bottom + 2}] [expr {$side * $vdd_rail}] [expr {$top - 2}]
    bar metal4 4 [expr {$side * $vss_rail}] [expr {$bottom + 2}] [expr {$side * $vss_rail}] [expr {$top - 2}]
    foreach bit {4 3 2 1 0} {
        set y [expr {108 + 1.6 * (4 - $bit)}]
        bar metal4 1.2 [expr {$side * $trunk($bit)}] $y [expr {$side * $trunk($bit)}] [expr {2 * $yr - $y}]
    }
}
bar metal5 4 [expr {2 - $edge}] [expr {$bottom + 2}] [expr {$edge - 2}] [expr {$bottom + 2}]
bar metal5 4 [expr {2 - $edge}] [expr {$top - 2}] [expr {$edge - 2}] [expr {$top - 2}]
foreach side {-1 1} {
    via [expr {$side * $vss_rail}] [expr {$bottom + 2}] 4 5
    via [expr {$side * $vdd_rail}] [expr {$top - 2}] 4 5
}

# code lines cross over the resistor row from the west pins to the east trunk
foreach bit {4 3 2 1 0} {
    set y [expr {$yr - 14 + 3.2 * (4 - $bit)}]
    bar metal5 1.6 [expr {0.8 - $edge}] $y $trunk($bit) $y
    via [expr {-$trunk($bit)}] $y 4 5
    via $trunk($bit) $y 4 5
}

# common mode to both amps and the east edge
via 17.085 41.53 3 5
bar metal5 1.6 17.085 41.53 $column(vcm) 41.53
via -17.085 [expr {2 * $yr - 41.53}] 3 5
bar metal5 1.6 -17.085 [expr {2 * $yr - 41.53}] $column(vcm) [expr {2 * $yr - 41.53}]
bar metal4 0.8 $column(vcm) 41.53 $column(vcm) [expr {2 * $yr - 41.53}]
via $column(vcm) 41.53 4 5
via $column(vcm) [expr {2 * $yr - 41.53}] 4 5
set vcm_y [expr {$yr - 30}]
via $column(vcm) $vcm_y 4 5
bar metal5 1.6 $column(vcm) $vcm_y [expr {$edge - 0.8}] $vcm_y

# bias: each output down its column to the amp's ibias
proc local {x y} {list [expr {$::bias_x + $x}] [expr {$::bias_y + $y}]}
lassign [local -20.01 22.57] x y
via $x $y 3 4
bar metal4 0.8 $x $y $x [expr {$y - 3.57}]
via $x [expr {$y - 3.57}] 4 5
bar metal5 1.6 $x [expr {$y - 3.57}] $column(ib1) [expr {$y - 3.57}]
via $column(ib1) [expr {$y - 3.57}] 4 5
bar metal4 0.8 $column(ib1) [expr {$y - 3.57}] $column(ib1) -5 -47.93 -5 -47.93 40.93
via -47.93 40.93 3 4
lassign [local -12.51 23.17] x y
via $x $y 3 4
bar metal4 0.8 $x $y $x [expr {$y + 2.83}]
via $x [expr {$y + 2.83}] 4 5
bar metal5 1.6 $x [expr {$y + 2.83}] $column(ib2) [expr {$y + 2.83}]
via $column(ib2) [expr {$y + 2.83}] 4 5
set y2 [expr {2 * $yr}]
bar metal4 0.8 $column(ib2) [expr {$y + 2.83}] $column(ib2) [expr {$y2 + 5}] 47.93 [expr {$y2 + 5}] 47.93 [expr {$y2 - 40.93}]
via 47.93 [expr {$y2 - 40.93}] 3 4

# bias supplies from the east ends of its rails, iref to the east edge
foreach net {vdd vss} y {9.56 -0.5} x0 {25.0 17.5} {
    lassign [local $x0 $y] xa ya
    lassign [local 27.3 $y] xb yb
    bar metal1 0.3 $xa $ya $xb $yb
    via $xb $yb 1 5
    set rail [set ${net}_rail]
    bar metal5 1.6 $xb $yb $rail $yb
    via $rail $yb 4 5
}
lassign [local -10.89 6.86] x y
via $x $y 3 4
bar metal4 0.8 $x $y $x [expr {$y - 2.86}]
via $x [expr {$y - 2.86}] 4 5
set iref_y [expr {$y - 2.86}]
bar metal5 1.6 $x $iref_y [expr {$edge - 0.8}] $iref_y

# inputs from the row's top tracks to the side edges
foreach side {-1 1} {
    set y [expr {$yr + 18.775}]
    via [expr {$side * 157}] $y 2 5
    bar metal5 1.6 [expr {$side * 157}] $y [expr {$side * ($edge - 0.8)}] $y
}

# outputs of a2 to the side edges
set out_y [expr {2 * $yr - 50}]
foreach side {-1 1} {
    via [expr {$side * 114.61}] $out_y 4 5
    bar metal5 1.6 [expr {$side * 114.61}] $out_y [expr {$side * ($edge - 0.8)}] $out_y
}

# pins on the edge
set index 1
set e [expr {$edge - 0.4}]
foreach {name x y} [list inp [expr {-$e}] [expr {$yr + 18.775}] inn $e [expr {$yr + 18.775}] \
        outp $e $out_y outn [expr {-$e}] $out_y vcm $e $vcm_y iref $e $iref_y] {
    pin $name metal5 $index [u $x] [u $y]
    incr index
}
foreach bit {0 1 2 3 4} {
    pin d$bit metal5 $index [u [expr {-$e}]] [u [expr {$yr - 14 + 3.2 * (4 - $bit)}]]
    incr index
}
pin vdd metal5 $index 0 [u [expr {$top - 0.4}]]
incr index
pin vss metal5 $index 0 [u [expr {$bottom + 0.4}]]

select top cell
gds write [file join $build filter.gds]
quit -noprompt
