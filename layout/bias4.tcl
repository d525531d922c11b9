set block bias4
source [file join [file dirname [info script]] bias.tcl]
