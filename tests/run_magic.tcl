# Magic sources a script named on its command line only if the name ends
# in .tcl (anything else it opens as a cell), hence this wrapper:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/run_magic.tcl
# layout.test exits itself (0 all passed, 1 a test failed, 2 cannot run).
if {[catch {source [file join [file dirname [file normalize [info script]]] layout.test]} err]} {
    puts stderr "layout.test: crashed: $err"
    if {[info exists ::tmp]} { cd /; file delete -force $::tmp }
    exit 2
}
puts stderr "layout.test: ended without its exit"
exit 2
