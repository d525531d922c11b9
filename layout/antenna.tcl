set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build antenna]
file mkdir $out
cd $out

gds read [file join $root build layout filter.gds]
load filter
snap internal
select top cell
expand

# extraction with the kit's antenna rules, into this folder
extract do local
extract no all
extract all
if {![file exists filter.ext]} {error "no extraction"}

# ratios of each violation go to the log
feedback clear
antennacheck debug
antennacheck

# a violation marks its gates and its metal on the plane: a net is named where both meet, since
# other nets' metal may cross a gate and other gates may lie under the metal
feedback save marks.tcl
set file [open marks.tcl]
set marks [read $file]
close $file
set gates {}
set metal {}
foreach {- x0 y0 x1 y1 plane} [regexp -all -inline {box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s+feedback add "Antenna error at plane (\S+)} $marks] {
    box values $x0 $y0 $x1 $y1
    select clear
    select area allfets
    foreach net [getnode] {lappend gates [list $plane $net]}
    select clear
    select area $plane
    foreach net [getnode] {lappend metal [list $plane $net]}
}
set found [lsort -unique [lmap item $gates {expr {$item in $metal ? $item : [continue]}}]]

set report [open filter.rpt w]
foreach item $found {puts $report "violation [lindex $item 0] [lindex $item 1]"}
puts $report "[llength $found] violations, [feedback count] marks"
close $report
quit -noprompt
