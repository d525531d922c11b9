set block resistors_a
source [file join [file dirname [info script]] resistors.tcl]
