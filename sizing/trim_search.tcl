# ------------------------------------------------------------------------
# sizing/trim_search.tcl
# Trim code search and exhaustive check
# ------------------------------------------------------------------------

namespace eval ::trim {

    # code range and bisection steps
    variable top   63
    variable steps 6
}

# ---- argument checks -----------------------------------------------------

proc ::trim::fail {who msg} {
    return -code error "trim: $who: $msg"
}

# a finite positive gain, else an error naming WHAT
proc ::trim::gain {who what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} x]
            || $x != $x || abs($x) > 1e300} {
        fail $who "$what '$value' is not a finite number"
    }
    if {!($x > 0)} { fail $who "$what '$value' is not positive" }
    return $x
}

# A code is written as a plain decimal, so that 07 or 7.0 cannot stand in
# for 7 and hide a repeated code.
proc ::trim::code {who value} {
    variable top
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value > $top} {
        fail $who "code '$value' is not an integer in 0..$top"
    }
    return $value
}

proc ::trim::side {a} {
    expr {$a >= 1.0}
}

proc ::trim::error_pct {a} {
    expr {100.0 * abs($a - 1.0)}
}

# the code of A and B nearer unity gain, the lower on a tie
proc ::trim::nearer {ka a kb b} {
    set ea [expr {abs($a - 1.0)}]
    set eb [expr {abs($b - 1.0)}]
    if {$ea < $eb || ($ea == $eb && $ka < $kb)} { return $ka }
    return $kb
}

# ---- search --------------------------------------------------------------

# one code, simulated once
# The probe's own error is passed on with its error code and trace, so the
# bench sees why the simulation failed. A break, continue or return out of
# the probe carries no gain and is refused.
proc ::trim::sample {call k cachevar trialsvar} {
    upvar 1 $cachevar cache $trialsvar trials
    if {[dict exists $cache $k]} { return [dict get $cache $k] }
    set status [catch {{*}$call $k} value options]
    if {$status == 1} {
        return -code error -errorcode [dict get $options -errorcode] \
            -errorinfo [dict get $options -errorinfo] \
            "trim: search: probe failed at code $k: $value"
    }
    if {$status != 0} {
        fail search "probe ended with completion code $status at code $k"
    }
    set a [gain search "gain at code $k" $value]
    dict set cache $k $a
    lappend trials [list $k $a]
    return $a
}

# The probe is resolved in the caller's namespace, because the bench can
# pass a name relative to its own namespace.
proc ::trim::search {probe} {
    variable top
    variable steps

    if {[catch {llength $probe} count] || $count == 0} {
        fail search "probe '$probe' is not a command prefix"
    }
    set head [uplevel 1 [list namespace which -command [lindex $probe 0]]]
    if {$head eq ""} {
        fail search "probe '[lindex $probe 0]' is not a command"
    }
    set call [lreplace $probe 0 0 $head]

    set cache [dict create]
    set trials {}

    # end codes
    set lo 0
    set hi $top
    set alo [sample $call $lo cache trials]
    set ahi [sample $call $hi cache trials]

    # every code on one side of unity gain
    if {[side $alo] == [side $ahi]} {
        set k [nearer $lo $alo $hi $ahi]
        set a [dict get $cache $k]
        return [dict create code $k gain $a error_pct [error_pct $a] \
            saturated 1 bracket [list $k $k] trials $trials]
    }

    # The midpoint is rounded up, so that the trials are those of a
    # successive-approximation register (32, then 48 or 16, and so on).
    set slo [side $alo]
    for {set i 0} {$i < $steps && $hi - $lo > 1} {incr i} {
        set mid [expr {($lo + $hi + 1) / 2}]
        set amid [sample $call $mid cache trials]
        if {[side $amid] == $slo} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    if {$hi - $lo != 1} {
        fail search "bracket $lo $hi still open after $steps steps"
    }

    # better of the bracketing pair
    set k [nearer $lo [dict get $cache $lo] $hi [dict get $cache $hi]]
    set a [dict get $cache $k]
    return [dict create code $k gain $a error_pct [error_pct $a] \
        saturated 0 bracket [list $lo $hi] trials $trials]
}

# ---- exhaustive sweep ----------------------------------------------------

proc ::trim::best {table} {
    variable top

    if {[catch {dict size $table} size]} {
        fail best "table is not a dict of code and gain: '$table'"
    }
    if {$size == 0} { fail best "table is empty" }

    # codes
    set seen [dict create]
    foreach {k value} $table {
        set k [code best $k]
        if {[dict exists $seen $k]} { fail best "code $k is given twice" }
        dict set seen $k 1
    }
    set missing {}
    for {set k 0} {$k <= $top} {incr k} {
        if {![dict exists $seen $k]} { lappend missing $k }
    }
    if {[llength $missing]} {
        fail best "table lacks code(s) [join $missing {, }]"
    }

    # least error
    set kbest -1
    for {set k 0} {$k <= $top} {incr k} {
        set a [gain best "gain at code $k" [dict get $table $k]]
        if {$kbest < 0 || [nearer $kbest $abest $k $a] == $k} {
            set kbest $k
            set abest $a
        }
    }
    return [dict create code $kbest gain $abest error_pct [error_pct $abest]]
}

proc ::trim::agree {found swept} {
    foreach {what result} [list search $found sweep $swept] {
        if {[catch {dict exists $result code} present] || !$present} {
            fail agree "$what result has no code: '$result'"
        }
    }
    set a [code agree [dict get $found code]]
    set b [code agree [dict get $swept code]]
    expr {$a == $b}
}
