# ------------------------------------------------------------------------
# tests/lib_cmim.test
# MIM array map, plan and netlist writer
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

set checker8 [::sautune::cmim::checker 8 8]

proc plan {w l rows cols map args} {
    ::sautune::cmim::plan $w $l $rows $cols $map [::sautune::cmim::opts $args]
}

# ---- rules ------------------------------------------------------------------

test cmim-rules-1 {the MIM, TopVia1 and TopMetal1 rules hold the deck's values} -body {
    set out {}
    foreach k {MIM.a MIM.b MIM.c MIM.d MIM.e MIM.f MIM.g TV1.a TV1.b TV1.c TV1.d TM1.a TM1.b Mn.f} {
        lappend out [::sautune::rule $k]
    }
    set out
} -result {1.14 0.60 0.60 0.36 0.60 1.30 5625.0 0.42 0.42 0.10 0.42 1.64 1.64 0.60}

test cmim-least-1 {least unit: TM1.a + 2 x 0.2 wide, the tabs set the length} -body {
    ::sautune::cmim::least
} -result {2.050 3.200}

# ---- map --------------------------------------------------------------------

test cmim-map-1 {rows split on "/", blanks trimmed} -body {
    ::sautune::cmim::rows 2 3 " ABA/ BAB "
} -result {ABA BAB}

test cmim-map-2 {a lowercase letter is refused} -body {
    ::sautune::cmim::rows 2 2 AB/bA
} -returnCodes error -result "cmim_array: map row 'bA' has a character other than A to Z"

test cmim-map-3 {a digit or a dot is refused} -body {
    list [catch {::sautune::cmim::rows 1 2 A1} e1] [catch {::sautune::cmim::rows 1 2 A.} e2]
} -result {1 1}

test cmim-map-4 {a row one unit short is refused} -body {
    ::sautune::cmim::rows 2 2 AB/B
} -returnCodes error -result "cmim_array: map row 'B' has 1 units, not 2"

test cmim-map-5 {a row one unit long is refused} -body {
    ::sautune::cmim::rows 2 2 AB/BAB
} -returnCodes error -result "cmim_array: map row 'BAB' has 3 units, not 2"

test cmim-map-6 {one row too many, and one too few, are refused} -body {
    list [catch {::sautune::cmim::rows 2 2 AB/BA/AB} e1] $e1 \
         [catch {::sautune::cmim::rows 3 2 AB/BA} e2] $e2
} -result {1 {cmim_array: map has 3 rows, not 2} 1 {cmim_array: map has 2 rows, not 3}}

test cmim-map-7 {an empty map, and an empty row, are refused} -body {
    list [catch {::sautune::cmim::rows 1 1 " "} e1] $e1 \
         [catch {::sautune::cmim::rows 2 1 A//B} e2]
} -result {1 {cmim_array: empty map} 1}

test cmim-map-8 {rows and columns must be whole positive numbers} -body {
    list [catch {::sautune::cmim::rows 0 2 AB}] [catch {::sautune::cmim::rows 2 1.5 AB}] \
         [catch {::sautune::cmim::rows x 2 AB}]
} -result {1 1 1}

test cmim-units-1 {units per capacitor, D left out, letters sorted} -body {
    ::sautune::cmim::units {BDA BBA}
} -result {A 2 B 3}

test cmim-map-9 {a map of dummies only is refused} -body {
    plan 4 4 1 2 DD
} -returnCodes error -result "cmim_array: map 'DD' holds dummies only"

test cmim-caps-1 {a capacitor of -caps with no unit is refused} -body {
    plan 4 4 2 2 AB/BA -caps {A B C}
} -returnCodes error -result "cmim_array: capacitor C has no unit in the map"

test cmim-caps-2 {a map letter that is not one of -caps is refused} -body {
    plan 4 4 2 2 AB/CA -caps {A B}
} -returnCodes error -result "cmim_array: map letter C is not one of the capacitors A, B"

test cmim-caps-3 {D is no capacitor letter for -caps} -body {
    plan 4 4 2 2 AB/DA -caps {A B D}
} -returnCodes error -match glob -result "*-caps entry 'D' is not a capacitor letter*"

# ---- centroid ---------------------------------------------------------------

test cmim-centroid-1 {checkerboard 8 x 8: A and B both at the centre} -body {
    ::sautune::cmim::centroid [split $checker8 /]
} -result {A {0.0 0.0} B {0.0 0.0}}

test cmim-centroid-2 {ABBA/BAAB rows 4 x 4: A and B both at the centre} -body {
    list [::sautune::cmim::abba 4 4] [::sautune::cmim::centroid [split [::sautune::cmim::abba 4 4] /]]
} -result {ABBA/BAAB/ABBA/BAAB {A {0.0 0.0} B {0.0 0.0}}}

# unequal centroids in both orders of the letters
test cmim-centroid-3 {AB/BB and BA/BB: the lone unit's centroid, x and y signed} -body {
    list [::sautune::cmim::centroid {AB BB}] [::sautune::cmim::centroid {BA BB}]
} -result {{A {-0.5 0.5} B {0.16666666666666666 -0.16666666666666666}} {A {0.5 0.5} B {-0.16666666666666666 -0.16666666666666666}}}

test cmim-centroid-4 {a checkerboard of 2 x 3 is no common centroid (y apart by 1/3)} -body {
    set c [::sautune::cmim::centroid [split [::sautune::cmim::checker 2 3] /]]
    list [::sautune::cmim::checker 2 3] [format %.4f [lindex [dict get $c A] 1]] [format %.4f [lindex [dict get $c B] 1]]
} -result {ABA/BAB 0.1667 -0.1667}

test cmim-centroid-5 {the cmim_10p map of the cell list is the 8 x 8 checkerboard} -body {
    source [file join $root blocks prims_list.tcl]
    set i [lsearch -exact $::sautune_cells cmim_10p]
    lassign [lindex $::sautune_cells [expr {$i + 2}]] w l rows cols map
    list $w $l $rows $cols [expr {$map eq $checker8}]
} -result {10 10 8 8 1}

# ---- unit size --------------------------------------------------------------

test cmim-size-1 {the least unit is taken, 5 nm less in W or L is refused} -body {
    list [catch {plan 2.05 3.2 1 1 A}] [catch {plan 2.045 3.2 1 1 A}] [catch {plan 2.05 3.195 1 1 A}]
} -result {0 1 1}

test cmim-size-2 {MIM.g: 75 x 75 um is taken, 75 x 75.05 um refused} -body {
    list [catch {plan 75 75 1 1 A}] [catch {plan 75 75.05 1 1 A} e] $e
} -result {0 1 {cmim_array: unit 75 x 75.05 um is above MIM.g = 5625.0 um2}}

test cmim-size-3 {a unit side off the 5 nm grid, or not a number, is refused} -body {
    list [catch {plan 10.002 10 1 1 A} e] $e [catch {plan 10 abc 1 1 A}] [catch {plan -4 4 1 1 A}]
} -result {1 {cmim_array: unit W = 10.002 um is off the 5 nm grid} 1 1}

# ---- nets and plan ----------------------------------------------------------

test cmim-plan-1 {ports: each top then bottom, rail last; tracks: tops, rail, bottoms} -body {
    set P [plan 4 4 2 2 AB/BA]
    list [dict get $P ports] [dict get $P tracks]
} -result {{TA BA TB BB VSS} {TA TB VSS BA BB}}

test cmim-plan-2 {the grid carries a ring of dummies; 12 dummies around 2 x 2} -body {
    set P [plan 4 4 2 2 AB/BB]
    list [dict get $P grid] [dict get $P dummies] [dict get $P units]
} -result {{DDDD DABD DBBD DDDD} 12 {A 1 B 3}}

test cmim-plan-3 {an inner D is a dummy too: 12 of the ring and 1} -body {
    dict get [plan 4 4 1 3 ADB] dummies
} -result 13

test cmim-plan-4 {-nets: a shared top plate is one port and one track} -body {
    set P [plan 4 4 2 2 AB/BA -nets {A {t CT b CA} B {t CT b CB}} -rail GND]
    list [dict get $P ports] [dict get $P tracks]
} -result {{CT CA CB GND} {CT GND CA CB}}

test cmim-nets-1 {-nets without b, or with a third key, is refused} -body {
    list [catch {plan 4 4 1 2 AB -nets {A {t X}}} e1] $e1 \
         [catch {plan 4 4 1 2 AB -nets {A {t X b Y g Z}}}]
} -result {1 {cmim_array: nets of A need t and b, got 't X'} 1}

test cmim-nets-2 {-nets for a capacitor the map lacks is refused} -body {
    plan 4 4 1 2 AB -nets {C {t X b Y}}
} -returnCodes error -result "cmim_array: -nets names capacitor C, which has no unit in the map"

test cmim-nets-3 {a plate on the rail, or both plates on one net, is refused} -body {
    list [catch {plan 4 4 1 2 AB -nets {A {t VSS b Y}}} e1] $e1 \
         [catch {plan 4 4 1 2 AB -nets {A {t X b X}}} e2] $e2
} -result {1 {cmim_array: capacitor A has a plate on the rail VSS} 1 {cmim_array: capacitor A has both plates on X}}

test cmim-nets-4 {a bottom plate on the rail: ports and tracks name it once} -body {
    set P [plan 20.4 20.4 2 2 AA/AA -nets {A {t G b VSS}}]
    set t [::sautune::cmim_array_spice cg 20.4 20.4 2 2 AA/AA -nets {A {t G b VSS}}]
    list [dict get $P ports] [dict get $P tracks] [devlines $t]
} -result {{G VSS} {G VSS} {{XCA G VSS cap_cmim w=20.4u l=20.4u m=4} {XCDUM VSS VSS cap_cmim w=20.4u l=20.4u m=12}}}

test cmim-opts-1 {an unknown option, an odd option list, a garbled rail are refused} -body {
    list [catch {plan 4 4 1 1 A -ring 1}] [catch {plan 4 4 1 1 A -rail}] [catch {plan 4 4 1 1 A -rail "V SS"}]
} -result {1 1 1}

# ---- writer -----------------------------------------------------------------

test cmim-spice-1 {cmim_10p: one line a capacitor, m = its units, top plate first} -body {
    set t [::sautune::cmim_array_spice cmim_10p 10 10 8 8 $checker8 -caps {A B}]
    list [lindex [split $t \n] 0] [devlines $t]
} -result {{.subckt cmim_10p TA BA TB BB VSS} {{XCA TA BA cap_cmim w=10u l=10u m=32} {XCB TB BB cap_cmim w=10u l=10u m=32} {XCDUM VSS VSS cap_cmim w=10u l=10u m=36}}}

test cmim-spice-2 {unequal capacitors in both orders: AB/BB and BA/AA} -body {
    set t1 [::sautune::cmim_array_spice c1 4 4 2 2 AB/BB]
    set t2 [::sautune::cmim_array_spice c2 4 4 2 2 BA/AA]
    list [param [devline $t1 XCA] m] [param [devline $t1 XCB] m] \
         [param [devline $t2 XCA] m] [param [devline $t2 XCB] m] [param [devline $t2 XCDUM] m]
} -result {1.0 3.0 3.0 1.0 12.0}

test cmim-spice-3 {the writer refuses what the drawing refuses} -body {
    ::sautune::cmim_array_spice c 4 4 2 2 AB/B
} -returnCodes error -match glob -result "*has 1 units, not 2*"

test cmim-spice-4 {units in the writer's lines add up to the grid} -body {
    set t [::sautune::cmim_array_spice c 4 4 3 5 ABCAB/DBCAA/CCABD]
    set n 0
    foreach ln [devlines $t] { set n [expr {$n + [param $ln m]}] }
    expr {int($n)}
} -result 35

finish
