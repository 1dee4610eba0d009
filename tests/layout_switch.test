# ------------------------------------------------------------------------
# tests/layout_switch.test
# Switch rows and trim_dac drawn and extracted inside Magic
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]
source [file join $root blocks trim_dac.tcl]

# ---- DRC --------------------------------------------------------------------

test swr-drc-0 {control: DRC sees an n+ active 0.10 um beside a unit (Act.b = 0.21)} -body {
    ::sautune::newcell swr_ctl
    ::sautune::draw_switch_row 0 0 1.0 0.45 {1.55} -inverter 0
    ::sautune::rect hvndiff 2.70 0 3.0 1.0
    expr {[drc_count] > 0}
} -result 1

test swr-drc-1 {two units with the inverter, 1/0.45 um: DRC clean} -body {
    drawn_drc swr_a {::sautune::switch_row swr_a 1.0 0.45 {7.31 10.11}}
} -result 0

test swr-drc-2 {three units at the least spacing, no inverter: DRC clean} -body {
    drawn_drc swr_b {::sautune::switch_row swr_b 1.0 0.45 {1.55 4.35 7.15} -inverter 0}
} -result 0

test swr-drc-3 {two units of 2/1 um with the inverter (PMOS 4 um): DRC clean} -body {
    drawn_drc swr_c {::sautune::switch_row swr_c 2.0 1.0 {8.96 12.86}}
} -result 0

# rows at the pitch share the NWell and the VDD column
test swr-drc-4 {two rows stacked at the row pitch: DRC clean} -body {
    drawn_drc swr_d {
        ::sautune::newcell swr_d
        set g [::sautune::swr::geo 1.0 0.45]
        set p [expr {1.0 + [dict get $g below] + [dict get $g above]}]
        ::sautune::draw_switch_row 0 0 1.0 0.45 {7.31 10.11} -odd A -even AB
        ::sautune::draw_switch_row 0 -$p 1.0 0.45 {8.71} -odd B -even BB
    }
} -result 0

# ---- extraction -------------------------------------------------------------

test swr-ext-1 {two units: inputs 2i (gate TB) and 2i+1 (gate T) on node i; the inverter} -body {
    set out {}
    foreach d [extracted swr_a sg13_hv_nmos] {
        lassign $d a g b sub w l
        lappend out [list n [lsort [list $a $b]] $g $sub $w $l]
    }
    foreach d [extracted swr_a sg13_hv_pmos] {
        lassign $d a g b sub w l
        lappend out [list p [lsort [list $a $b]] $g $sub $w $l]
    }
    lsort $out
} -result {{n {I0 N0} TB VSS 1u 0.45u} {n {I1 N0} T VSS 1u 0.45u} {n {I2 N1} TB VSS 1u 0.45u} {n {I3 N1} T VSS 1u 0.45u} {n {TB VSS} T VSS 1u 0.45u} {p {TB VDD} T VDD 2u 0.45u}}

test swr-ext-2 {the cell's ports in order} -body {
    set head {}
    foreach ln [extracted_lines swr_a] {
        if {[string match ".subckt swr_a *" $ln]} { set head [lrange $ln 2 end] }
    }
    set head
} -result {I0 I1 N0 I2 I3 N1 T TB VSS VDD}

# ---- trim_dac ---------------------------------------------------------------

test dac-drc-1 {trim_dac: DRC clean} -body {
    drawn_drc dac_t {::sautune::trim_dac dac_t}
} -result 0

test dac-save-1 {trim_dac: the ladder subcell is saved beside the cell} -body {
    list [file exists [file join $::tmp dac_t.mag]] [file exists [file join $::tmp dac_t_rpl.mag]]
} -result {1 1}

test dac-ext-1 {trim_dac: 132 NMOS and 6 PMOS of 0.45 um, 64 units and 2 dummies of rppd} -body {
    set n [extracted dac_t sg13_hv_nmos]
    set p [extracted dac_t sg13_hv_pmos]
    set r [extracted dac_t rppd]
    list [llength $n] [llength $p] [llength $r] \
        [lsort -unique [lmap d $n { lrange $d end-1 end }]] \
        [lsort -unique [lmap d $p { lrange $d end-1 end }]]
} -result {132 6 66 {{1u 0.45u}} {{2u 0.45u}}}

test dac-ext-2 {trim_dac: the subcircuit's ports in the schematic's order} -body {
    set head {}
    foreach ln [extracted_lines dac_t] {
        if {[string match ".subckt dac_t *" $ln]} { set head [lrange $ln 2 end] }
    }
    set head
} -result {VDD VSS VG2 VG2C L0 L31 L33 L63 L64 T0 T1 T2 T3 T4 T5}

# ladder tap number of a net: a labelled port or the ladder cell's Tk
proc tap_of {net} {
    set named {L0 0 L31 31 VG2C 32 L33 33 L63 63 L64 64}
    if {[dict exists $named $net]} { return [dict get $named $net] }
    if {[regexp {/T(\d+)$} $net -> k]} { return $k }
    return ""
}

test dac-ext-3 {level 1: node j joins tap 2j (gate T0B) and tap 2j+1 (gate T0)} -body {
    set nodes [dict create]
    foreach d [extracted dac_t sg13_hv_nmos] {
        lassign $d a g b
        # the inverter's NMOS, the only other device on T0, has no tap
        if {$g ni {T0 T0B} || "VSS" in [list $a $b]} continue
        if {[tap_of $a] ne ""} { set tap [tap_of $a]; set node $b } else { set tap [tap_of $b]; set node $a }
        dict lappend nodes $node [list $g $tap]
    }
    set bad {}
    set taps {}
    dict for {node pair} $nodes {
        set pair [lsort -index 1 -integer $pair]
        lassign $pair e o
        if {[lindex $e 0] ne "T0B" || [lindex $o 0] ne "T0" || [lindex $e 1] % 2
                || [lindex $o 1] != [lindex $e 1] + 1} {
            lappend bad $node $pair
        }
        lappend taps {*}[lmap x $pair { lindex $x 1 }]
    }
    set all {}
    for {set k 0} {$k < 64} {incr k} { lappend all $k }
    list [dict size $nodes] $bad [expr {[lsort -integer $taps] eq $all}]
} -result {32 {} 1}

test dac-ext-4 {level 6: VG2 from two switches gated T5B and T5} -body {
    set out {}
    foreach d [extracted dac_t sg13_hv_nmos] {
        lassign $d a g b
        if {"VG2" in [list $a $b]} { lappend out $g }
    }
    lsort $out
} -result {T5 T5B}

finish
