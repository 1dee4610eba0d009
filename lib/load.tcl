# Load the primitive library into Magic (or, for pattern.tcl and rules.tcl
# alone, into tclsh): source this file.
set ::sautune_lib [file dirname [file normalize [info script]]]
foreach f {rules pattern geom guard_ring interdigitated_mirror} {
    source [file join $::sautune_lib $f.tcl]
}
