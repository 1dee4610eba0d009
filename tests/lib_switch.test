# ------------------------------------------------------------------------
# tests/lib_switch.test
# Switch-row plan, refusals and the trim_dac tree plan
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root blocks trim_dac.tcl]

# ---- geometry ---------------------------------------------------------------

test swr-geo-1 {unit of 1/0.45 um: three 0.40 um slots and two gates} -body {
    set g [::sautune::swr::geo 1.0 0.45]
    list [dict get $g unit] [dict get $g inv] [dict get $g below]
} -result {2.100 6.260 1.400}

# The PMOS is 2 W tall, so the NWell reaches further down for a wide switch.
test swr-geo-2 {W = 2 um: the row reaches below the PMOS by NW.c1} -body {
    set g [::sautune::swr::geo 2.0 1.0]
    list [dict get $g unit] [dict get $g below]
} -result {3.200 2.120}

# ---- plan -------------------------------------------------------------------

test swr-plan-1 {centres exactly a unit and a space apart (2.80 um) pass} -body {
    dict get [::sautune::swr::plan 0 1.0 0.45 {7.31 10.11} 1] unit
} -result 2.100

test swr-plan-2 {centres 2.795 um apart, just under the least, are refused} -body {
    ::sautune::swr::plan 0 1.0 0.45 {7.31 10.105} 1
} -returnCodes error -result "switch_row: unit centres 7.31 and 10.105 um are less than 2.800 um apart"

test swr-plan-3 {the first centre at the inverter's edge passes, 5 nm closer fails} -body {
    set a [catch {::sautune::swr::plan -6.0 1.0 0.45 {1.31} 1}]
    set b [catch {::sautune::swr::plan -6.0 1.0 0.45 {1.305} 1} m]
    list $a $b $m
} -result {0 1 {switch_row: unit centre 1.305 um lies left of 1.310 um, on the inverter or the row's edge}}

test swr-plan-4 {without the inverter a unit may start 0.5 um from the edge} -body {
    set a [catch {::sautune::swr::plan 0 1.0 0.45 {1.55} 0}]
    set b [catch {::sautune::swr::plan 0 1.0 0.45 {1.545} 0}]
    list $a $b
} -result {0 1}

# Each: {name centres message-glob}
foreach {name centres msg} {
    descending  {10.11 7.31}  "*unit centres 10.11 and 7.31 um are less than*"
    equal       {7.31 7.31}   "*unit centres 7.31 and 7.31 um are less than*"
    off-grid    {7.312}       "*unit centre '7.312' is not a number on the 5 nm grid"
    text        {7.31 right}  "*unit centre 'right' is not a number*"
    empty       {}            "*no unit centre given"
} {
    test swr-refuse-$name "centres '$centres' are refused" -body {
        ::sautune::swr::plan 0 1.0 0.45 $centres 1
    } -returnCodes error -match glob -result $msg
}

test swr-refuse-short {L = 0.445 um, below Gat.a3, is refused} -body {
    ::sautune::swr::plan 0 1.0 0.445 {7.31} 1
} -returnCodes error -match glob -result "*L = 0.445 um is below Gat.a3*"

test swr-refuse-narrow {W = 0.295 um holds no contact and is refused} -body {
    ::sautune::swr::plan 0 0.295 0.45 {7.31} 1
} -returnCodes error -match glob -result "*holds no contact*"

test swr-refuse-edge {a left edge that is no number is refused} -body {
    ::sautune::swr::plan left 1.0 0.45 {7.31} 1
} -returnCodes error -result "switch_row: left edge 'left' is not a number of um"

# ---- options ----------------------------------------------------------------

test swr-opts-1 {defaults} -body {
    ::sautune::swr::opts {}
} -result {-odd T -even TB -vss VSS -vdd VDD -inverter 1}

test swr-opts-2 {an unknown option is refused} -body {
    ::sautune::swr::opts {-ring 0.5}
} -returnCodes error -match glob -result "switch_row: unknown option '-ring'*"

test swr-opts-3 {a gate on the bulk net is refused} -body {
    ::sautune::swr::opts {-odd VSS}
} -returnCodes error -match glob -result "*are not four different nets"

test swr-opts-4 {a garbled net name is refused} -body {
    ::sautune::swr::opts {-even "T0 B"}
} -returnCodes error -match glob -result "*-even 'T0 B' is not a net name"

test swr-opts-5 {-inverter takes 0 or 1 only} -body {
    ::sautune::swr::opts {-inverter 2}
} -returnCodes error -match glob -result "*-inverter '2' is neither 0 nor 1"

# ---- trim_dac tree ----------------------------------------------------------

test dac-tap-1 {tap x as the ladder draws its tap vias (1.4 um pitch)} -body {
    lmap k {0 1 32 63 64} { ::sautune::dac::tap_x $k }
} -result {1.200 2.600 46.000 89.400 90.800}

test dac-tree-1 {six levels of 32, 16, 8, 4, 2 and 1 units} -body {
    lmap row [::sautune::dac::centres] { llength $row }
} -result {32 16 8 4 2 1}

test dac-tree-2 {level 1: each unit midway between taps 2j and 2j+1} -body {
    set bad {}
    set j 0
    foreach x [lindex [::sautune::dac::centres] 0] {
        set want [expr {([::sautune::dac::tap_x [expr {2 * $j}]] + [::sautune::dac::tap_x [expr {2 * $j + 1}]]) / 2.0}]
        if {abs($x - $want) > 1e-9} { lappend bad $j }
        incr j
    }
    set bad
} -result {}

test dac-tree-3 {every upper unit midway between its two inputs, the top at mid-ladder} -body {
    set C [::sautune::dac::centres]
    set bad {}
    for {set k 1} {$k < 6} {incr k} {
        set i 0
        foreach x [lindex $C $k] {
            set a [lindex $C [expr {$k - 1}] [expr {2 * $i}]]
            set b [lindex $C [expr {$k - 1}] [expr {2 * $i + 1}]]
            if {abs($x - ($a + $b) / 2.0) > 1e-9} { lappend bad $k,$i }
            incr i
        }
    }
    list $bad [lindex $C 5 0]
} -result {{} 45.300}

test dac-tree-4 {the rows of the tree fit the switch row's least spacing} -body {
    set bad {}
    set k 0
    foreach row [::sautune::dac::centres] {
        if {[catch {::sautune::swr::plan [dict get [::sautune::dac::sizes] left] 1.0 0.45 $row 1} m]} {
            lappend bad $k $m
        }
        incr k
    }
    set bad
} -result {}

test dac-list-1 {the mirror list holds trim_dac} -body {
    source [file join $root blocks mirror_list.tcl]
    set i [lsearch -exact $::sautune_cells trim_dac]
    lrange $::sautune_cells $i [expr {$i + 2}]
} -result {trim_dac trim_dac {}}

finish
