# ------------------------------------------------------------------------
# tests/lib_trim_search.test
# Trim search against the exhaustive sweep
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root sizing trim_search.tcl]

# ---- tables -----------------------------------------------------------------

# A constant ratio per code, with code K at gain AK
proc geometric {k ak ratio} {
    set table {}
    for {set code 0} {$code <= 63} {incr code} {
        dict set table $code [expr {$ak * pow($ratio, $code - $k)}]
    }
    return $table
}

# BELOW at code K and ABOVE at K + 1, the rest spaced by RATIO outward
proc crossing {k below above ratio} {
    set table {}
    for {set code 0} {$code <= 63} {incr code} {
        if {$code <= $k} {
            dict set table $code [expr {$below / pow($ratio, $k - $code)}]
        } else {
            dict set table $code [expr {$above * pow($ratio, $code - $k - 1)}]
        }
    }
    return $table
}

# the same gains falling with the code
proc falling {table} {
    set out {}
    for {set code 0} {$code <= 63} {incr code} {
        dict set out $code [dict get $table [expr {63 - $code}]]
    }
    return $out
}

# ---- probes -----------------------------------------------------------------

# the gain of TABLE at code K, K noted in ::asked
set asked {}
proc lookup {table k} {
    lappend ::asked $k
    return [dict get $table $k]
}

# search over TABLE from a fresh record of asked codes
proc run {table} {
    set ::asked {}
    ::trim::search [list lookup $table]
}

# "" when the search matches the sweep, else what differs
proc matches {table} {
    set found [run $table]
    set swept [::trim::best $table]
    if {![::trim::agree $found $swept]} {
        return "search [dict get $found code], sweep [dict get $swept code]"
    }
    if {[dict get $found gain] != [dict get $table [dict get $found code]]} {
        return "gain [dict get $found gain] is not the table's"
    }
    return ""
}

# "" when every asked code lies in 0..63 and none is asked twice
proc asked_ok {} {
    set seen {}
    foreach k $::asked {
        if {![string is integer -strict $k] || $k < 0 || $k > 63} {
            return "code $k asked"
        }
        if {[dict exists $seen $k]} { return "code $k asked twice" }
        dict set seen $k 1
    }
    return ""
}

# the better of the last two trials, the rule the search must not use
proc last_two {trials} {
    lassign [lindex $trials end-1] ka a
    lassign [lindex $trials end] kb b
    expr {abs($a - 1.0) <= abs($b - 1.0) ? $ka : $kb}
}

# 1 when BODY fails with a message beginning "trim:"
proc refused {body} {
    if {![catch {uplevel 1 $body} msg]} { return "no error, got '$msg'" }
    if {![string match "trim: *" $msg]} { return "not a trim error: $msg" }
    return 1
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# design review table: A(32) just below unity gain
set review [geometric 32 0.99987 1.01242]
dict set review 33 1.01229
dict set review 34 1.02486

# ---- against the sweep ------------------------------------------------------

test search-sweep-rising {tie-free rising tables: search and sweep agree} -body {
    set out {}
    foreach {a0 ratio} {0.55 1.0123  0.80 1.0071  0.62 1.0191  0.97 1.0013} {
        set table [geometric 0 $a0 $ratio]
        set why [matches $table]
        if {$why ne ""} { lappend out "$a0 $ratio: $why" }
    }
    set out
} -result {}

test search-sweep-falling {the same gains falling: search and sweep agree} -body {
    set out {}
    foreach {a0 ratio} {0.55 1.0123  0.80 1.0071  0.62 1.0191  0.97 1.0013} {
        set table [falling [geometric 0 $a0 $ratio]]
        set why [matches $table]
        if {$why ne ""} { lappend out "$a0 $ratio: $why" }
    }
    set out
} -result {}

test search-sweep-every-crossing {a crossing at every pair, both orders} -body {
    set out {}
    for {set k 0} {$k < 63} {incr k} {
        set rising [crossing $k 0.9971 1.0083 1.0124]
        foreach table [list $rising [falling $rising]] {
            set why [matches $table]
            if {$why ne ""} { lappend out "$k: $why" }
        }
    }
    set out
} -result {}

test search-result-fields {the result's fields on the review table} -body {
    set found [run $review]
    list [dict get $found code] [dict get $found gain] \
        [near [dict get $found error_pct] 0.013 1e-9] \
        [dict get $found saturated] [dict get $found bracket] \
        [lsort -integer [lmap t [dict get $found trials] {lindex $t 0}]]
} -result {32 0.99987 1 0 {32 33} {0 32 33 34 36 40 48 63}}

# ---- design review table ----------------------------------------------------

test search-review-rising {A(32) just below 1 gives 32, not 33} -body {
    set found [run $review]
    list [dict get $found code] [::trim::agree $found [::trim::best $review]]
} -result {32 1}

test search-review-last-two {the last-two rule would give 33 on the same trials} -body {
    set trials [dict get [run $review] trials]
    list [lrange [lmap t $trials {lindex $t 0}] end-1 end] [last_two $trials]
} -result {{34 33} 33}

test search-review-falling {the review table falling gives 31} -body {
    set table [falling $review]
    set found [run $table]
    list [dict get $found code] [dict get $found bracket] \
        [::trim::agree $found [::trim::best $table]]
} -result {31 {30 31} 1}

# ---- one side of unity gain -------------------------------------------------

# code, saturated, bracket, the sweep's code and the asked codes
proc saturated_case {table} {
    set found [run $table]
    list [dict get $found code] [dict get $found saturated] \
        [dict get $found bracket] [dict get [::trim::best $table] code] \
        [lsort -integer $::asked] [asked_ok]
}

test search-below-rising {all below 1, rising: code 63} -body {
    saturated_case [geometric 63 0.81 1.0124]
} -result {63 1 {63 63} 63 {0 63} {}}

test search-below-falling {all below 1, falling: code 0} -body {
    saturated_case [falling [geometric 63 0.81 1.0124]]
} -result {0 1 {0 0} 0 {0 63} {}}

test search-above-rising {all above 1, rising: code 0} -body {
    saturated_case [geometric 0 1.19 1.0124]
} -result {0 1 {0 0} 0 {0 63} {}}

test search-above-falling {all above 1, falling: code 63} -body {
    saturated_case [falling [geometric 0 1.19 1.0124]]
} -result {63 1 {63 63} 63 {0 63} {}}

test search-below-error {the error at the end code is reported} -body {
    set found [run [geometric 63 0.81 1.0124]]
    list [near [dict get $found gain] 0.81 1e-12] \
        [near [dict get $found error_pct] 19.0 1e-9]
} -result {1 1}

# Just past the limit, unity gain at the last code counts as the upper side.
test search-unity-at-top {A(63) exactly 1 is a crossing, not saturated} -body {
    set table [geometric 63 1.0 1.0124]
    set found [run $table]
    list [dict get $found code] [dict get $found saturated] \
        [dict get $found bracket] [dict get $found error_pct]
} -result {63 0 {62 63} 0.0}

test search-unity-at-bottom {A(0) exactly 1, the rest above: saturated at 0} -body {
    set found [run [geometric 0 1.0 1.0124]]
    list [dict get $found code] [dict get $found saturated] \
        [dict get $found error_pct]
} -result {0 1 0.0}

test search-unity-inside {A(20) exactly 1 is chosen, both orders} -body {
    set rising [geometric 20 1.0 1.0124]
    list [dict get [run $rising] code] [dict get [run [falling $rising]] code]
} -result {20 43}

# ---- unequal errors on the pair ---------------------------------------------

test search-pair-lower {0.3 % below and 0.9 % above: the lower code} -body {
    set table [crossing 40 0.997 1.009 1.0124]
    set found [run $table]
    list [dict get $found code] [dict get $found bracket] [matches $table]
} -result {40 {40 41} {}}

test search-pair-upper {0.9 % below and 0.3 % above: the upper code} -body {
    set table [crossing 40 0.991 1.003 1.0124]
    set found [run $table]
    list [dict get $found code] [dict get $found bracket] [matches $table]
} -result {41 {40 41} {}}

test search-pair-lower-falling {0.3 % / 0.9 % falling: the upper code} -body {
    set table [falling [crossing 40 0.997 1.009 1.0124]]
    set found [run $table]
    list [dict get $found code] [dict get $found bracket] [matches $table]
} -result {23 {22 23} {}}

test search-pair-upper-falling {0.9 % / 0.3 % falling: the lower code} -body {
    set table [falling [crossing 40 0.991 1.003 1.0124]]
    set found [run $table]
    list [dict get $found code] [dict get $found bracket] [matches $table]
} -result {22 {22 23} {}}

# Both errors are 2^-7 exactly, so the tie is a true one.
test search-pair-tie {equal errors keep the lower code, both orders} -body {
    set rising [crossing 17 0.9921875 1.0078125 1.0124]
    list [dict get [run $rising] code] [dict get [::trim::best $rising] code] \
        [dict get [run [falling $rising]] code] \
        [dict get [::trim::best [falling $rising]] code]
} -result {17 17 45 45}

# ---- edges of the range -----------------------------------------------------

test search-edge-bottom {crossing at 0/1, both orders and both sides} -body {
    set out {}
    foreach {below above} {0.998 1.011  0.989 1.002} {
        set rising [crossing 0 $below $above 1.0124]
        set falling [falling $rising]
        lappend out [dict get [run $rising] code] [dict get [run $rising] bracket] \
            [dict get [run $falling] code] [dict get [run $falling] bracket] \
            [matches $rising] [matches $falling]
    }
    set out
} -result {0 {0 1} 63 {62 63} {} {} 1 {0 1} 62 {62 63} {} {}}

test search-edge-top {crossing at 62/63, both orders and both sides} -body {
    set out {}
    foreach {below above} {0.998 1.011  0.989 1.002} {
        set rising [crossing 62 $below $above 1.0124]
        set falling [falling $rising]
        lappend out [dict get [run $rising] code] [dict get [run $rising] bracket] \
            [dict get [run $falling] code] [dict get [run $falling] bracket] \
            [matches $rising] [matches $falling]
    }
    set out
} -result {62 {62 63} 1 {0 1} {} {} 63 {62 63} 0 {0 1} {} {}}

# ---- probe count ------------------------------------------------------------

test search-probes-bounded {at most 8 codes, each once, at every crossing} -body {
    set out {}
    for {set k 0} {$k < 63} {incr k} {
        set rising [crossing $k 0.9971 1.0083 1.0124]
        foreach table [list $rising [falling $rising]] {
            set found [run $table]
            set why [asked_ok]
            if {$why ne ""} { lappend out "$k: $why" }
            if {[llength $::asked] > 8} { lappend out "$k: [llength $::asked] probes" }
            if {[llength [dict get $found trials]] != [llength $::asked]} {
                lappend out "$k: trials differ from the asked codes"
            }
        }
    }
    set out
} -result {}

test search-probes-saturated {two probes when every code is on one side} -body {
    run [geometric 0 1.19 1.0124]
    set ::asked
} -result {0 63}

# ---- refused inputs ---------------------------------------------------------

test best-missing-code {a table without code 17} -body {
    set table [geometric 32 1.0 1.0124]
    dict unset table 17
    refused { ::trim::best $table }
} -result 1

test best-extra-code {a table with code 64 as well} -body {
    set table [geometric 32 1.0 1.0124]
    dict set table 64 1.5
    refused { ::trim::best $table }
} -result 1

test best-negative-code {a table with code -1 as well} -body {
    set table [geometric 32 1.0 1.0124]
    dict set table -1 0.9
    refused { ::trim::best $table }
} -result 1

test best-repeated-code {code 5 given twice} -body {
    set table [geometric 32 1.0 1.0124]
    lappend table 5 0.9
    refused { ::trim::best $table }
} -result 1

test best-padded-code {code 07 beside 7} -body {
    set table [geometric 32 1.0 1.0124]
    lappend table 07 0.9
    refused { ::trim::best $table }
} -result 1

test best-fraction-code {code 7.5 as well} -body {
    set table [geometric 32 1.0 1.0124]
    lappend table 7.5 0.9
    refused { ::trim::best $table }
} -result 1

test best-empty {an empty table} -body {
    refused { ::trim::best {} }
} -result 1

test best-odd-list {a table that is not a dict} -body {
    refused { ::trim::best {0 1.0 1} }
} -result 1

test best-gains-refused {non-numeric, nan, inf, zero and negative gains} -body {
    set out {}
    foreach value {abc {} nan -nan inf -inf 1e301 0 0.0 -1e-12 -0.5} {
        set table [geometric 32 1.0 1.0124]
        dict set table 40 $value
        lappend out [refused { ::trim::best $table }]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1}

test best-gains-accepted {just inside the limits: 1e-12 and 1e300} -body {
    set table [geometric 32 1.0 1.0124]
    dict set table 0 1e-12
    dict set table 63 1e300
    dict get [::trim::best $table] code
} -result 32

test search-probe-garbage {probe results that are no gain} -body {
    set out {}
    foreach value {abc {} nan inf 1e301 0 -0.5 {1.0 1.1}} {
        lappend out [refused { ::trim::search [list apply {{value k} {set value}} $value] }]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test search-probe-garbage-inside {a garbled gain at a bisection code} -body {
    set table [geometric 32 1.0 1.0124]
    dict set table 32 bad
    refused { run $table }
} -result 1

test search-probe-error {the probe's own error is passed on} -body {
    set status [catch {
        ::trim::search [list apply {{k} {
            if {$k == 32} { error "ngspice: no convergence" {} {NGSPICE FAIL} }
            expr {0.7 + 0.01 * $k}
        }}]
    } msg options]
    list $status [string match "trim: *" $msg] \
        [string match "*ngspice: no convergence*" $msg] \
        [dict get $options -errorcode]
} -result {1 1 1 {NGSPICE FAIL}}

test search-probe-completion {a probe ending in break, continue or return} -body {
    lmap code {break continue return} {
        refused [list ::trim::search [list apply [list k [list return -code $code 1.0]]]]
    }
} -result {1 1 1}

test search-probe-missing {a probe that is not a command} -body {
    list [refused { ::trim::search no_such_probe }] \
        [catch { ::trim::search no_such_probe } msg] \
        [string match "*'no_such_probe' is not a command" $msg]
} -result {1 1 1}

test search-probe-empty {an empty probe} -body {
    refused { ::trim::search {} }
} -result 1

# A name relative to the caller's namespace is found there.
test search-probe-namespace {a probe named in the caller's namespace} -setup {
    namespace eval ::bench {
        proc gain {k} { expr {0.7 + 0.01 * $k} }
    }
} -body {
    namespace eval ::bench { dict get [::trim::search gain] code }
} -cleanup {
    namespace delete ::bench
} -result 30

test agree-codes {agree is 1 for equal codes and 0 otherwise} -body {
    list [::trim::agree {code 32 gain 1.0} {code 32 gain 1.0}] \
        [::trim::agree {code 32} {code 33}] [::trim::agree {code 33} {code 32}]
} -result {1 0 0}

test agree-garbled {agree refuses a result without a code} -body {
    list [refused { ::trim::agree {gain 1.0} {code 32} }] \
        [refused { ::trim::agree {code 32} {code} }] \
        [refused { ::trim::agree {code 32} {code 64} }]
} -result {1 1 1}

finish
