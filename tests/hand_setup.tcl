# ------------------------------------------------------------------------
# tests/hand_setup.tcl
# Common start of the hand-check scripts
# ------------------------------------------------------------------------

# the script sets ::name first; run from the project's root
proc fail {why} {
    puts "FAIL $::name: $why"
    exit 1
}

# signoff sim with ARGS; its summary, or a FAIL naming why it did not run
proc sim {args} {
    if {[catch {exec signoff sim {*}$args 2>@1} sum opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "signoff sim exited with code [lindex $code 2]:\n$sum"
        }
        fail "signoff sim could not run: $sum"
    }
    return $sum
}
