# ------------------------------------------------------------------------
# tests/layout.test
# Guard ring and interdigitated mirror drawn inside Magic
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

# ---- DRC --------------------------------------------------------------------

test drc-0 {control: DRC sees a 0.10 um wide Metal1 (M1.a = 0.16)} -body {
    ::sautune::newcell ctl
    ::sautune::rect m1 0 0 0.10 2
    expr {[drc_count] > 0}
} -result 1

test drc-1 {guard ring 3 x 2 um at the least width 0.30 um: DRC clean} -body {
    drawn_drc ring_t {::sautune::guard_ring ring_t 3 2 0.30 VSS}
} -result 0

test drc-2 {idm DAABBBBAAD 2/0.45 (L at Gat.a3): DRC clean} -body {
    drawn_drc idm_a {::sautune::interdigitated_mirror idm_a 2 0.45 DAABBBBAAD}
} -result 0

test drc-3 {idm DABBAD/DBAABD 1/1 with a 0.5 um ring: DRC clean} -body {
    drawn_drc idm_b {::sautune::interdigitated_mirror idm_b 1 1 DABBAD/DBAABD -ring 0.5}
} -result 0

test drc-4 {idm at the least finger W 0.30 um with the least ring 0.30 um: DRC clean} -body {
    drawn_drc idm_c {::sautune::interdigitated_mirror idm_c 0.30 0.45 DABBAD -ring 0.30}
} -result 0

# The diffusion and the columns follow the longest row, whichever comes
# first.
test drc-5 {unequal rows DAD/DABAD and DABAD/DAD: both clean, same outline} -body {
    set n1 [drawn_drc idm_d1 {::sautune::interdigitated_mirror idm_d1 1 0.45 DAD/DABAD}]
    set b1 [bbox]
    set n2 [drawn_drc idm_d2 {::sautune::interdigitated_mirror idm_d2 1 0.45 DABAD/DAD}]
    set b2 [bbox]
    list $n1 $n2 [expr {$b1 eq $b2}]
} -result {0 0 1}

# ---- refusals inside Magic --------------------------------------------------

test refuse-1 {a pattern without a right dummy unit is refused in Magic} -body {
    ::sautune::interdigitated_mirror idm_bad 2 1 DAABBA
} -returnCodes error -match glob -result "*must begin and end with a dummy unit*"

test refuse-2 {a lowercase pattern is refused in Magic} -body {
    ::sautune::interdigitated_mirror idm_bad 2 1 DaaD
} -returnCodes error -match glob -result "*character other than A to Z*"

test refuse-3 {a guard ring 0.295 um wide is refused in Magic} -body {
    ::sautune::guard_ring ring_bad 3 2 0.295 VSS
} -returnCodes error -match glob -result "*below Cnt.a + 2 Cnt.c*"

test refuse-4 {-ring 0.295 (below a contact row) is refused} -body {
    ::sautune::interdigitated_mirror idm_bad 2 1 DAAD -ring 0.295
} -returnCodes error -match glob -result "*below Cnt.a + 2 Cnt.c*"

test refuse-5 {-ring -0.5 is refused, not drawn without a ring} -body {
    ::sautune::interdigitated_mirror idm_bad 2 1 DAAD -ring -0.5
} -returnCodes error -match glob -result "*ring*"

# ---- extraction against the plan --------------------------------------------

test ext-1 {DAABBBBAAD 2/0.45: fingers per gate net as the plan (GA 8, GB 8, VSS 4)} -body {
    set P [::sautune::idm::plan 2 0.45 DAABBBBAAD {} S VSS]
    set want [dict merge [dict get $P fingers] {D 4}]
    set got [dict create]
    foreach dev [extracted idm_a] { dict incr got [lindex $dev 1] }
    list [lsort -stride 2 $got] [list GA [dict get $want A] GB [dict get $want B] VSS [dict get $want D]]
} -match exact -result {{GA 8 GB 8 VSS 4} {GA 8 GB 8 VSS 4}}

test ext-2 {extracted: dummies on S only, each device between S and its drain} -body {
    set bad {}
    foreach dev [extracted idm_a] {
        lassign $dev d g s b
        set want [dict get {VSS {S S} GA {DA S} GB {DB S}} $g]
        if {[lsort [list $d $s]] ne $want || $b ne "VSS"} { lappend bad $dev }
    }
    set bad
} -result {}

# A W or L off the 5 nm grid must either be refused by the plan or give
# fingers with the W and L that the netlist writer writes, as LVS needs.
test ext-3 {L 0.452 um, W 1.002 um (off the grid): refused, or layout = netlist} -body {
    if {[catch {::sautune::interdigitated_mirror idm_g 1.002 0.452 DAABBAAD} err]} {
        return refused
    }
    ::sautune::write_cell idm_g $::tmp $::tmp
    set sp [::sautune::interdigitated_mirror_spice idm_g 1.002 0.452 DAABBAAD]
    regexp {XMA .* w=(\S+)u l=(\S+)u ng=(\d+)} $sp -> wt lt ng
    set sizes {}
    foreach dev [extracted idm_g] {
        set s [list [expr {[string trimright [lindex $dev 4] u]}] [expr {[string trimright [lindex $dev 5] u]}]]
        if {$s ni $sizes} { lappend sizes $s }
    }
    set net [list [expr {$wt / $ng}] [expr {$lt * 1.0}]]
    if {$sizes eq [list $net]} { return match }
    return "layout W/L $sizes, netlist $net"
} -match regexp -result {^(refused|match)$}

# ---- p devices and a source on the bulk -------------------------------------

test pmos-1 {-mos p 1/2 DAABAAD with its own NWell, and in a 0.5 um n+ ring: DRC clean} -body {
    list [drawn_drc idm_p {::sautune::interdigitated_mirror idm_p 1 2 DAABAAD -mos p -s TS -vss VDD}] \
         [drawn_drc idm_pr {::sautune::interdigitated_mirror idm_pr 1 2 DAABAAD -mos p -s TS -vss VDD -ring 0.5}]
} -result {0 0}

test pmos-2 {-mos p: every extracted finger is sg13_hv_pmos on the bulk VDD} -body {
    set got [dict create]
    foreach dev [extracted idm_pr sg13_hv_pmos] {
        lassign $dev d g s b
        if {$b ne "VDD"} { return "bulk $b in $dev" }
        dict incr got $g
    }
    list [llength [extracted idm_pr sg13_hv_nmos]] [lsort -stride 2 $got]
} -result {0 {GA 8 GB 2 VDD 4}}

# Two devices on one gate net land on one column a track pitch apart; their
# via pads failed M2.b before they were joined.
test bulk-1 {source on VSS, two rows, both devices gated by IB: DRC clean} -body {
    drawn_drc idm_s {::sautune::interdigitated_mirror idm_s 1 4 DAAABD/DBAAAD -s VSS -vss VSS \
        -nets {A {g IB d IB} B {g IB d PB}} -ring 0.5}
} -result 0

test bulk-2 {source on VSS: each device between VSS and its drain, dummies all on VSS} -body {
    set bad {}
    foreach dev [extracted idm_s] {
        lassign $dev d g s b
        set want [dict get {VSS {VSS VSS} IB {IB VSS}} $g]
        if {$g eq "IB" && [lsort [list $d $s]] eq {PB VSS}} continue
        if {[lsort [list $d $s]] ne $want || $b ne "VSS"} { lappend bad $dev }
    }
    set bad
} -result {}

# ---- via stacks -------------------------------------------------------------

test via-1 {via v1234 from Metal1 to Metal5 beside a v1: DRC clean} -body {
    drawn_drc via_a {
        ::sautune::newcell via_a
        ::sautune::via v1234 0 0
        ::sautune::via v1 1.0 0
    }
} -result 0

test via-2 {via v1234: a Metal1 wire's net reaches Metal5 through every via} -body {
    ::sautune::newcell via_b
    ::sautune::via v1234 0 0
    ::sautune::rect m1 -3 -0.1 0 0.1
    box values -2.9u -0.05u -2.9u -0.05u
    select net
    lindex [what -list] 0
} -result {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}

test via-3 {kinds that skip a level or name none are refused} -body {
    set out {}
    foreach k {v13 v5 v21 v via1} {
        lappend out [catch {::sautune::via $k 0 0}]
    }
    set out
} -result {1 1 1 1 1}

# ---- blocks/layout.tcl stops the build --------------------------------------

# The cell list tests/cases/refused_list.tcl is drawn in a scratch root
# with lib linked and its own blocks and build folders. "make layout" must
# see a non-zero exit.
test build-1 {blocks/layout.tcl exits non-zero when a cell is refused} -body {
    set r [file join $::tmp root]
    file mkdir [file join $r blocks]
    file link -symbolic [file join $r lib] [file join $root lib]
    file link -symbolic [file join $r blocks layout.tcl] [file join $root blocks layout.tcl]
    file copy [file join $root tests cases refused_list.tcl] [file join $r blocks]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $r
    set ::env(CELLS) blocks/refused_list.tcl
    set code [catch {exec magic -dnull -noconsole -rcfile $rc blocks/layout.tcl </dev/null 2>@1} out opts]
    cd $here
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "magic did not run: $out" }
        set status [lindex $ec 2]
    }
    expr {$status != 0}
} -result 1

finish
