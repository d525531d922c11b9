set block resistors_b
source [file join [file dirname [info script]] resistors.tcl]
