# ------------------------------------------------------------------------
# tests/lib_rppd.test
# rppd ladder plan, refusals and netlist writer
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# ---- rules ------------------------------------------------------------------

# values of the kit's KLayout deck (its default rule table)
test rppd-rules-1 {the rppd, SalBlock and EXTBlock rules hold the deck's values} -body {
    set out {}
    foreach k {Rppd.a Rppd.b Rppd.c Rppd.d Rppd.e Sal.b Sal.c Sal.d Sal.e EXTB.a EXTB.b EXTB.c pSD.n} {
        lappend out $k [::sautune::rule $k]
    }
    set out
} -result {Rppd.a 0.50 Rppd.b 0.18 Rppd.c 0.20 Rppd.d 0.18 Rppd.e 0.50 Sal.b 0.42 Sal.c 0.20 Sal.d 0.20 Sal.e 0.20 EXTB.a 0.31 EXTB.b 0.31 EXTB.c 0.31 pSD.n 0.18}

# ---- plan -------------------------------------------------------------------

test rppd-plan-1 {ports: VSS first, then T0 .. TN} -body {
    dict get [::sautune::rppd::plan 4 1.0 1.285 VSS] ports
} -result {VSS T0 T1 T2 T3 T4}

test rppd-plan-2 {a one-unit ladder has two taps} -body {
    dict get [::sautune::rppd::plan 1 0.5 0.5 VSS] taps
} -result {T0 T1}

test rppd-plan-3 {the substrate net follows -vss} -body {
    lindex [dict get [::sautune::rppd::plan 2 1 1 SUB] ports] 0
} -result SUB

test rppd-geo-1 {heads: contact exactly Rppd.c from the body, then Cnt.a and Cnt.d} -body {
    set g [::sautune::rppd::geo 1.0]
    list [format %.3f [dict get $g c0]] [format %.3f [dict get $g c1]] \
         [format %.3f [dict get $g head]] [dict get $g pitch]
} -result {0.200 0.360 0.430 1.400}

test rppd-side-1 {even taps on the bottom heads, odd taps on the top} -body {
    lmap k {0 1 2 3 64} { ::sautune::rppd::tap_side $k }
} -result {bottom top bottom top bottom}

# ---- refusals ---------------------------------------------------------------

# Each: {name n w l message-glob}
foreach {name n w l msg} {
    zero-units     0     1.0   1.285  "*unit count '0' is not a whole number of 1 or more"
    negative-units -3    1.0   1.285  "*unit count '-3'*"
    fraction-units 2.5   1.0   1.285  "*unit count '2.5'*"
    text-units     many  1.0   1.285  "*unit count 'many'*"
    narrow         4     0.495 1.285  "*W = 0.495 um is below Rppd.a = 0.50 um"
    short          4     1.0   0.495  "*L = 0.495 um is below Rppd.e = 0.50 um*"
    off-grid-w     4     1.002 1.285  "*W = 1.002 um is off the 5 nm grid"
    off-grid-l     4     1.0   1.2851 "*L = 1.2851 um is off the 5 nm grid"
    text-w         4     wide  1.285  "*W 'wide' is not a positive number of um"
    negative-l     4     1.0   -1     "*L '-1' is not a positive number of um"
} {
    test rppd-refuse-$name "n=$n w=$w l=$l is refused by plan and writer" -body {
        set a [catch {::sautune::rppd::plan $n $w $l VSS} m1]
        set b [catch {::sautune::rppd_ladder_spice x $n $w $l} m2]
        list $a $b [string match $msg $m1] [string equal $m1 $m2]
    } -result {1 1 1 1}
}

test rppd-refuse-limits {the least W and L pass: 0.50 and 0.50 um} -body {
    dict get [::sautune::rppd::plan 1 0.50 0.50 VSS] n
} -result 1

test rppd-refuse-option {an unknown option is refused} -body {
    ::sautune::rppd_ladder_spice x 4 1 1 -ring 0.5
} -returnCodes error -result "rppd_ladder: unknown option '-ring' (-vss)"

test rppd-refuse-odd-options {an option without its value is refused} -body {
    ::sautune::rppd_ladder_spice x 4 1 1 -vss
} -returnCodes error -match glob -result "*options come in pairs*"

test rppd-refuse-vss-tap {-vss may not be a tap name} -body {
    ::sautune::rppd_ladder_spice x 4 1 1 -vss T2
} -returnCodes error -result "rppd_ladder: -vss 'T2' is also a tap name"

test rppd-refuse-vss-garbled {-vss must be a net name} -body {
    ::sautune::rppd_ladder_spice x 4 1 1 -vss "A B"
} -returnCodes error -match glob -result "*is not a net name"

# ---- writer -----------------------------------------------------------------

test rppd-spice-1 {subcircuit ports as the plan's} -body {
    set t [::sautune::rppd_ladder_spice lad 3 1.0 1.285]
    lindex [split $t \n] 0
} -result {.subckt lad VSS T0 T1 T2 T3}

test rppd-spice-2 {one rppd a unit, in series from T0 to TN, body on VSS} -body {
    set t [::sautune::rppd_ladder_spice lad 3 1.0 1.285]
    lmap name {XR0 XR1 XR2} { lrange [devline $t $name] 1 4 }
} -result {{T0 T1 VSS rppd} {T1 T2 VSS rppd} {T2 T3 VSS rppd}}

test rppd-spice-3 {every rppd carries w, l, b=0 and m=1} -body {
    set t [::sautune::rppd_ladder_spice lad 2 0.5 2.0]
    set bad {}
    foreach ln [devlines $t] {
        if {[param $ln w] != 0.5 || [param $ln l] != 2.0 || [param $ln b] != 0 || [param $ln m] != 1} {
            lappend bad $ln
        }
    }
    list [llength [devlines $t]] $bad
} -result {4 {}}

test rppd-spice-4 {the dummies sit on the end taps, shorted} -body {
    set t [::sautune::rppd_ladder_spice lad 5 1.0 1.285]
    list [lrange [devline $t XRDL] 1 3] [lrange [devline $t XRDR] 1 3]
} -result {{T0 T0 VSS} {T5 T5 VSS}}

test rppd-spice-5 {64 units: 64 series resistors plus two dummies, each tap used twice} -body {
    set t [::sautune::rppd_ladder_spice lad 64 1.0 1.285]
    set use [dict create]
    foreach ln [devlines $t] {
        foreach net [lrange $ln 1 2] { dict incr use $net }
    }
    # T0 and T64: one unit and both ends of a dummy
    list [llength [devlines $t]] [dict get $use T0] [dict get $use T1] [dict get $use T63] [dict get $use T64]
} -result {66 3 2 2 3}

test rppd-spice-6 {-vss renames the substrate of every rppd} -body {
    set t [::sautune::rppd_ladder_spice lad 2 1 1 -vss SUB]
    lsort -unique [lmap ln [devlines $t] { lindex $ln 3 }]
} -result SUB

test rppd-list-1 {the prims list holds the 64-unit trim ladder and a second size} -body {
    source [file join $root blocks prims_list.tcl]
    set out {}
    foreach {cell prim params} $::sautune_cells {
        if {$prim eq "rppd_ladder"} { lappend out $cell $params }
    }
    set out
} -result {rpl_64_1x1285 {64 1.0 1.285} rpl_8_05x1 {8 0.5 1.0}}

finish
