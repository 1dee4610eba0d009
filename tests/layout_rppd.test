# ------------------------------------------------------------------------
# tests/layout_rppd.test
# rppd ladder drawn, checked and extracted inside Magic
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

# ---- DRC --------------------------------------------------------------------

test rppd-drc-0 {control: DRC sees an rppd body 0.45 um wide (Rppd.a = 0.50)} -body {
    ::sautune::newcell rctl
    ::sautune::rect pres 0 0 0.45 2
    ::sautune::rect poly 0 -0.43 0.45 0
    ::sautune::rect poly 0 2 0.45 2.43
    expr {[drc_count] > 0}
} -result 1

test rppd-drc-1 {4 units of 1/1.285 um: DRC clean} -body {
    drawn_drc rl4 {::sautune::rppd_ladder rl4 4 1.0 1.285}
} -result 0

test rppd-drc-2 {3 units at the least W and L, 0.5/0.5 um: DRC clean} -body {
    drawn_drc rl3 {::sautune::rppd_ladder rl3 3 0.50 0.50}
} -result 0

test rppd-drc-3 {a single unit, wide and long (2.5/6 um): DRC clean} -body {
    drawn_drc rl1 {::sautune::rppd_ladder rl1 1 2.5 6.0}
} -result 0

test rppd-refuse-1 {W below Rppd.a is refused in Magic, nothing drawn} -body {
    ::sautune::rppd_ladder rbad 4 0.45 1.0
} -returnCodes error -match glob -result "*below Rppd.a*"

# ---- extraction -------------------------------------------------------------

# the extracted rppd devices as sorted {end end body w l}, ends sorted
proc ladder_devices {cell} {
    set out {}
    foreach d [extracted $cell rppd] {
        lassign $d a b sub w l
        lappend out [list {*}[lsort [list $a $b]] $sub $w $l]
    }
    return [lsort $out]
}

test rppd-ext-1 {4 units: four series rppd from T0 to T4, each 1/1.285 um} -body {
    set units {}
    foreach d [ladder_devices rl4] {
        if {[lindex $d 0] ne [lindex $d 1]} { lappend units $d }
    }
    set units
} -result {{T0 T1 VSS 1u 1.285u} {T1 T2 VSS 1u 1.285u} {T2 T3 VSS 1u 1.285u} {T3 T4 VSS 1u 1.285u}}

test rppd-ext-2 {4 units: the dummies are shorted on T0 and on T4} -body {
    set dummies {}
    foreach d [ladder_devices rl4] {
        if {[lindex $d 0] eq [lindex $d 1]} { lappend dummies $d }
    }
    set dummies
} -result {{T0 T0 VSS 1u 1.285u} {T4 T4 VSS 1u 1.285u}}

# odd N puts TN on the top heads, so the right dummy's strap runs the
# other way
test rppd-ext-3 {3 units at 0.5/0.5 um: three series units, dummies on T0 and T3} -body {
    ladder_devices rl3
} -result {{T0 T0 VSS 0.5u 0.5u} {T0 T1 VSS 0.5u 0.5u} {T1 T2 VSS 0.5u 0.5u} {T2 T3 VSS 0.5u 0.5u} {T3 T3 VSS 0.5u 0.5u}}

test rppd-ext-4 {the subcircuit's ports: VSS, then T0 .. TN in order} -body {
    set head {}
    foreach ln [extracted_lines rl3] {
        if {[string match ".subckt *" $ln]} { set head [lrange $ln 1 end] }
    }
    set head
} -result {rl3 VSS T0 T1 T2 T3}

test rppd-ext-5 {one unit: one series rppd and two dummies} -body {
    ladder_devices rl1
} -result {{T0 T0 VSS 2.5u 6u} {T0 T1 VSS 2.5u 6u} {T1 T1 VSS 2.5u 6u}}

finish
