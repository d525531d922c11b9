set root [file normalize [file join [file dirname [info script]] ..]]

gds read [file join $root build layout filter.gds]
load filter
select top cell

# directions and uses of the ports table
foreach {name class use} {
    inp input analog  inn input analog  outp output analog  outn output analog
    vcm input analog  iref input analog
    d0 input signal  d1 input signal  d2 input signal  d3 input signal  d4 input signal
    vdd inout power  vss inout ground
} {
    port $name class $class
    port $name use $use
}

lef write [file join $root build lef filter_hidden.lef] -hide
quit -noprompt
