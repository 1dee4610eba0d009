# ------------------------------------------------------------------------
# tests/tcl_setup.tcl
# Common start and end of the tclsh test files
# ------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
# the drawing files define procs only, so the library loads in tclsh too
source [file join $root lib load.tcl]

# ---- SPICE text helpers -----------------------------------------------------

# device lines of a SPICE text, as lists of words
proc devlines {text} {
    set out {}
    foreach ln [split $text \n] {
        set ln [string trim $ln]
        if {$ln eq "" || [string match {[*.]*} $ln]} continue
        lappend out $ln
    }
    return $out
}

# the line of device NAME
proc devline {text name} {
    foreach ln [devlines $text] {
        if {[lindex $ln 0] eq $name} { return $ln }
    }
    error "no device $name in:\n$text"
}

# a parameter of a device line as a number (w=16.000u -> 16)
proc param {line key} {
    foreach word $line {
        if {[regexp "^${key}=(\[-0-9.eE+\]+)(u?)\$" $word -> v u]} { return [expr {$v * 1.0}] }
    }
    error "no $key= in '$line'"
}

# ---- end --------------------------------------------------------------------

# tcltest's counts, then the exit code: 1 if any test failed
proc finish {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed ? 1 : 0}]
}
