# ------------------------------------------------------------------------
# tests/layout_cmim.test
# MIM array drawn and extracted inside Magic
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

# extracted cap_cmim devices of CELL counted by their two plates:
# a dict "TOP BOTTOM" -> count
proc plates {cell} {
    set out [dict create]
    foreach d [extracted $cell cap_cmim] {
        dict incr out [lrange $d 0 1]
    }
    return $out
}

# every extracted cap_cmim of CELL has W x L um
proc sizes {cell} {
    set out {}
    foreach d [extracted $cell cap_cmim] {
        lappend out [lrange $d 2 3]
    }
    return [lsort -unique $out]
}

# ---- DRC --------------------------------------------------------------------

test cmim-drc-0 {control: DRC sees a 1.0 um wide MIM (MIM.a = 1.14)} -body {
    ::sautune::newcell mimctl
    ::sautune::rect m5 -0.6 -0.6 1.6 5.6
    ::sautune::rect mimcap 0 0 1.0 5
    expr {[drc_count] > 0}
} -result 1

test cmim-drc-1 {AB/BB of 4 x 4 um units with its dummy ring: DRC clean} -body {
    drawn_drc cm_a {::sautune::cmim_array cm_a 4 4 2 2 AB/BB}
} -result 0

test cmim-drc-2 {the least unit, 2.05 x 3.2 um, checkerboard 2 x 2: DRC clean} -body {
    drawn_drc cm_b {::sautune::cmim_array cm_b 2.05 3.2 2 2 AB/BA}
} -result 0

test cmim-drc-3 {three capacitors, a shared top plate and an inner dummy: DRC clean} -body {
    drawn_drc cm_c {::sautune::cmim_array cm_c 5 3.5 2 3 ABC/CDA -nets {A {t CT b CA} B {t CT b CB}} -rail GND}
} -result 0

# ---- extraction -------------------------------------------------------------

test cmim-ext-1 {AB/BB: one unit on TA/BA, three on TB/BB, 12 dummies on VSS, top plate first} -body {
    drawn_drc cm_e {::sautune::cmim_array cm_e 4 4 2 2 AB/BB}
    set p [plates cm_e]
    list [dict get $p {TA BA}] [dict get $p {TB BB}] [dict get $p {VSS VSS}] [dict size $p]
} -result {1 3 12 3}

test cmim-ext-2 {BA/AA (the other order): three units on TA/BA, one on TB/BB} -body {
    drawn_drc cm_f {::sautune::cmim_array cm_f 4 4 2 2 BA/AA}
    set p [plates cm_f]
    list [dict get $p {TA BA}] [dict get $p {TB BB}] [dict get $p {VSS VSS}]
} -result {3 1 12}

test cmim-ext-3 {every extracted unit is W x L; a dummy touches the rail only} -body {
    drawn_drc cm_g {::sautune::cmim_array cm_g 4 5 2 3 ABD/BAB -rail GND}
    set bad {}
    dict for {k n} [plates cm_g] {
        if {("GND" in $k) && $k ne "GND GND"} { lappend bad $k }
    }
    list [sizes cm_g] [dict get [plates cm_g] {GND GND}] $bad
} -result {{{4u 5u}} 15 {}}

test cmim-ext-4 {shared top plate: A and B share CT, the ports are as the plan} -body {
    drawn_drc cm_h {::sautune::cmim_array cm_h 4 4 2 2 AB/BA -nets {A {t CT b CA} B {t CT b CB}}}
    set p [plates cm_h]
    set sub {}
    foreach ln [extracted_lines cm_h] {
        if {[string match ".subckt cm_h *" $ln]} { set sub [lrange $ln 2 end] }
    }
    list [dict get $p {CT CA}] [dict get $p {CT CB}] $sub
} -result {2 2 {CT CA CB VSS}}

# ---- refusals inside Magic --------------------------------------------------

test cmim-refuse-1 {a map letter outside -caps is refused before anything is drawn} -body {
    ::sautune::cmim_array cm_bad 4 4 1 2 AX -caps {A}
} -returnCodes error -match glob -result "*map letter X is not one of the capacitors A*"

test cmim-refuse-2 {a unit under the least length is refused in Magic} -body {
    ::sautune::cmim_array cm_bad 4 3.15 1 1 A
} -returnCodes error -match glob -result "*below the least 2.050 x 3.200 um*"

finish
