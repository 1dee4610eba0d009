# Finger patterns for the interdigitated mirror (pure Tcl: no Magic needed).
#
# A row is a string of fingers, read left to right. The diffusion slots
# alternate source, drain, source, ... starting with the common source at
# the left end, so fingers 2k and 2k+1 sit around drain slot 2k+1: a unit of
# two fingers, S-g-D-g-S. Letter D is a dummy finger (gate on VSS, both
# diffusions on the common source); any other capital letter names a device.
#
# Two ways to write a pattern:
#   units   "DAABBBBAAD"   each letter is a unit of two fingers (the form of
#                          the plan); rows separated by "/"
#   fingers "DDAABBBBAADD" each letter is one finger (the form the design
#                          review used); rows separated by "/"
# Both become a list of finger rows. A finger row is refused where a drain
# slot lies between two different devices, or between a device and a dummy
# (design review O2: a dummy beside a drain leaks into it at 85 C), or where
# a row does not begin and end with a dummy unit.

namespace eval ::sautune::pattern {}

# Split a pattern into rows and check the letters; returns a list of strings.
proc ::sautune::pattern::rows {pattern} {
    if {[string trim $pattern] eq ""} {
        error "pattern: empty pattern"
    }
    set rows {}
    foreach row [split $pattern /] {
        set row [string trim $row]
        if {$row eq ""} {
            error "pattern: empty row in '$pattern'"
        }
        if {![regexp {^[A-Z]+$} $row]} {
            error "pattern: row '$row' has a character other than A to Z"
        }
        lappend rows $row
    }
    return $rows
}

# Units form -> finger rows (each unit letter doubled), then checked.
proc ::sautune::pattern::from_units {pattern} {
    set out {}
    foreach row [rows $pattern] {
        set f ""
        foreach c [split $row ""] {
            append f $c$c
        }
        lappend out $f
    }
    check $out
    return $out
}

# Fingers form -> finger rows, checked.
proc ::sautune::pattern::from_fingers {pattern} {
    set out [rows $pattern]
    check $out
    return $out
}

# Refuse a finger row that breaks the rules in the header.
proc ::sautune::pattern::check {frows} {
    set r 0
    foreach row $frows {
        incr r
        set n [string length $row]
        if {$n % 2} {
            error "pattern: row $r '$row' has an odd number of fingers; units are two fingers around a drain"
        }
        if {[string range $row 0 1] ne "DD" || [string range $row end-1 end] ne "DD"} {
            error "pattern: row $r '$row' must begin and end with a dummy unit (DD in fingers, D in units)"
        }
        for {set j 1} {$j < $n} {incr j 2} {
            set a [string index $row [expr {$j - 1}]]
            set b [string index $row $j]
            if {$a eq $b} continue
            if {$a eq "D" || $b eq "D"} {
                error "pattern: row $r '$row': drain slot $j lies beside a dummy (design review O2: a dummy leaks into a drain it touches)"
            }
            error "pattern: row $r '$row': drain slot $j lies between devices $a and $b; a drain belongs to one device"
        }
        if {![regexp {[A-CE-Z]} $row]} {
            error "pattern: row $r '$row' holds dummies only"
        }
    }
    return 1
}

# The devices of a pattern (letters other than D), sorted, and the number of
# fingers of each: a dict letter -> fingers.
proc ::sautune::pattern::fingers {frows} {
    set d [dict create]
    foreach row $frows {
        foreach c [split $row ""] {
            if {$c eq "D"} continue
            dict incr d $c
        }
    }
    set out [dict create]
    foreach k [lsort [dict keys $d]] {
        dict set out $k [dict get $d $k]
    }
    return $out
}

# Net of diffusion slot j (0..n) of a finger row: "S" or the device letter
# whose drain it is.
proc ::sautune::pattern::slot_net {row j} {
    if {$j % 2 == 0} { return S }
    set c [string index $row $j]
    if {$c eq "D"} { return S }
    return $c
}

# Centroid of each device along x, in finger pitches from the row's centre,
# summed over rows: a dict letter -> offset. Zero for a symmetric pattern.
proc ::sautune::pattern::centroid {frows} {
    set sum [dict create]
    set cnt [dict create]
    foreach row $frows {
        set n [string length $row]
        for {set i 0} {$i < $n} {incr i} {
            set c [string index $row $i]
            if {$c eq "D"} continue
            dict incr cnt $c
            set x [expr {$i - ($n - 1) / 2.0}]
            if {[dict exists $sum $c]} {
                dict set sum $c [expr {[dict get $sum $c] + $x}]
            } else {
                dict set sum $c $x
            }
        }
    }
    set out [dict create]
    foreach k [lsort [dict keys $sum]] {
        dict set out $k [expr {[dict get $sum $k] / [dict get $cnt $k]}]
    }
    return $out
}
