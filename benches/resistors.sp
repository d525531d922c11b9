PauBasebandTrim resistors: ratios of the integrator resistors against their design values
.include ../spice/resistors_design.spice
.include resistors_ratios.spice
xdut inp inn s1p s1n o1p o1n s2p s2n outp outn 0 resistors
.end
