# ------------------------------------------------------------------------
# tests/lib.test
# Rule table, patterns, ring and mirror plans, writers
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]
source [file join $root blocks mirror_core.tcl]

# ---- rules ------------------------------------------------------------------

# keys of the rule table
set table_keys {Act.a Act.b Act.c Gat.a3 Gat.b Gat.c Gat.d Cnt.a Cnt.b Cnt.c
    Cnt.d Cnt.e Cnt.f M1.a M1.b M1.c1 M1.d V1.a V1.b V1.c1 Mn.a Mn.b Mn.c1
    Mn.d Vn.a Vn.c1 pSD.j1 LU.b}

test rules-1 {every key of the table exists and is a positive number} -body {
    set bad {}
    foreach k $table_keys {
        if {[catch {::sautune::rule $k} v] || ![string is double -strict $v] || $v <= 0} {
            lappend bad $k=$v
        }
    }
    set bad
} -result {}

test rules-2 {every rule the library and blocks cite is in the table} -body {
    set bad {}
    foreach f [glob [file join $root lib *.tcl] [file join $root blocks *.tcl]] {
        set fh [open $f]; set src [read $fh]; close $fh
        foreach {- k} [regexp -all -inline {(?:::sautune::rule|\[rule) ([A-Za-z0-9]+\.[A-Za-z0-9]+)} $src] {
            if {[catch {::sautune::rule $k}]} { lappend bad [file tail $f]:$k }
        }
    }
    set bad
} -result {}

test rules-3 {an unknown rule name is an error, not a default} -body {
    ::sautune::rule Gat.zz
} -returnCodes error -result "rules: no value for rule 'Gat.zz' in the table"

test rules-4 {a rule name is case-sensitive} -body {
    ::sautune::rule cnt.a
} -returnCodes error -match glob -result "*no value for rule 'cnt.a'*"

test snap-1 {snap rounds to the 5 nm grid, down and up} -body {
    list [::sautune::snap 0.1024] [::sautune::snap 0.1026] [::sautune::snap 0.105] \
         [::sautune::snap 0.0024] [::sautune::snap -0.1026] [::sautune::snap 12.3476]
} -result {0.100 0.105 0.105 0.000 -0.105 12.350}

test snap-2 {snap of a non-number fails} -body {
    ::sautune::snap abc
} -returnCodes error -match glob -result *

# ---- pattern: forms and refusals --------------------------------------------

test pattern-1 {from_units doubles each letter} -body {
    ::sautune::pattern::from_units DAABBBBAAD
} -result DDAAAABBBBBBBBAAAADD

test pattern-2 {rows split on "/" (both forms), blanks around rows trimmed} -body {
    list [::sautune::pattern::from_units "DABBAD/ DBAABD "] \
         [::sautune::pattern::from_fingers DDAABBDD/DDBBAADD]
} -result {{DDAABBBBAADD DDBBAAAABBDD} {DDAABBDD DDBBAADD}}

# refusals: name, form, pattern, message
foreach {name form pat msg} {
    empty                units   ""                "pattern: empty pattern"
    blank                units   "  "              "pattern: empty pattern"
    empty-row            units   "DAAD//DAAD"      "pattern: empty row in*"
    trailing-row         units   "DAAD/"           "pattern: empty row in*"
    lowercase            units   "DaaD"            "*row 'DaaD' has a character other than A to Z"
    digit                units   "DA1D"            "*row 'DA1D' has a character other than A to Z"
    inner-space          units   "DA AD"           "*has a character other than A to Z"
    odd-fingers          fingers "DDAAADD"         "*odd number of fingers*"
    no-left-dummy        units   "AABBAD"          "*must begin and end with a dummy unit*"
    no-right-dummy       units   "DAABBA"          "*must begin and end with a dummy unit*"
    half-dummy-left      fingers "DAAADD"          "*must begin and end with a dummy unit*"
    drain-right-of-dummy fingers "DDADAADD"        "*drain slot 3 lies beside a dummy, whose diffusion would leak into that drain"
    drain-left-of-dummy  fingers "DDAADADD"        "*drain slot 5 lies beside a dummy, whose diffusion would leak into that drain"
    drain-second-row     fingers "DDAADD/DDADAADD" "pattern: row 2 *beside a dummy*"
    two-devices          fingers "DDABBADD"        "*drain slot 3 lies between devices A and B*"
    dummy-only           units   "DD"              "*holds dummies only"
    dummy-only-2         units   "DAAD/DDD"        "pattern: row 2 'DDDDDD' holds dummies only"
} {
    test pattern-refuse-$name "$form pattern '$pat' is refused" -body \
        [list ::sautune::pattern::from_$form $pat] \
        -returnCodes error -match glob -result $msg
}

# ---- pattern: slots, fingers, centroid --------------------------------------

test slot-1 {even slots are the source, odd slots the drain of their unit} -body {
    set row DDAABBDD
    set out {}
    for {set j 0} {$j <= [string length $row]} {incr j} {
        lappend out [::sautune::pattern::slot_net $row $j]
    }
    set out
} -result {S S S A S B S S S}

test slot-2 {a dummy unit's middle slot is the source} -body {
    list [::sautune::pattern::slot_net DDAADD 1] [::sautune::pattern::slot_net DDAADD 5]
} -result {S S}

test fingers-1 {finger counts per device, letters sorted, dummies left out} -body {
    ::sautune::pattern::fingers [::sautune::pattern::from_units DBBAAAD/DABD]
} -result {A 8 B 6}

test fingers-2 {mirror_core: 40 fingers each of A, B, C and 16 dummies} -body {
    set frows [::sautune::pattern::from_units [lindex [::sautune::mirror_core_params] 2]]
    list [::sautune::pattern::fingers $frows] [regexp -all D [join $frows ""]]
} -result {{A 40 B 40 C 40} 16}

test centroid-1 {symmetric patterns have every centroid at zero} -body {
    set out {}
    foreach p [list DAABBBBAAD DABBAD/DBAABD DABCBAD/DCBABCD \
            [lindex [::sautune::mirror_core_params] 2]] {
        dict for {d x} [::sautune::pattern::centroid [::sautune::pattern::from_units $p]] {
            if {abs($x) > 1e-9} { lappend out $p:$d=$x }
        }
    }
    set out
} -result {}

# DABD: fingers DDAABBDD, A at 2,3 and B at 4,5 about the centre 3.5
test centroid-2 {asymmetric pattern: A left (negative), B right} -body {
    ::sautune::pattern::centroid [::sautune::pattern::from_units DABD]
} -result {A -1.0 B 1.0}

test centroid-3 {the same pattern mirrored: the signs swap} -body {
    ::sautune::pattern::centroid [::sautune::pattern::from_units DBAD]
} -result {A 1.0 B -1.0}

test centroid-4 {two rows: the mean over all fingers of a device} -body {
    # A at -1.5 and -0.5 in row 1, at -1.5 to 1.5 in row 2 (DDAAAADD)
    # mean of the six fingers -2/6
    set c [::sautune::pattern::centroid [::sautune::pattern::from_units DABD/DAAD]]
    list [format %.4f [dict get $c A]] [dict get $c B]
} -result {-0.3333 1.0}

# ---- dummies beside drains --------------------------------------------------

# dummy fingers on a drain slot
# Finger i lies between slots i and i+1, and under a dummy both must be the
# source S. Every slot of every row is walked, apart from the check.
proc dummies_at_drains {frows} {
    set bad {}
    set r 0
    foreach row $frows {
        incr r
        for {set i 0} {$i < [string length $row]} {incr i} {
            if {[string index $row $i] ne "D"} continue
            foreach j [list $i [expr {$i + 1}]] {
                set net [::sautune::pattern::slot_net $row $j]
                if {$net ne "S"} { lappend bad "row $r finger $i slot $j on drain $net" }
            }
        }
    }
    return $bad
}

test dummy-drain-1 {mirror_core pattern: no dummy finger beside a drain slot} -body {
    set frows [::sautune::pattern::from_units [lindex [::sautune::mirror_core_params] 2]]
    list [llength $frows] [dummies_at_drains $frows]
} -result {4 {}}

test dummy-drain-2 {every interdigitated_mirror instance of blocks/prims_list.tcl} -body {
    # ring_12x6 has no pattern to walk
    source [file join $root blocks prims_list.tcl]
    set out {}
    foreach {cell prim params} $::sautune_cells {
        if {$prim ne "interdigitated_mirror"} continue
        set frows [::sautune::pattern::from_units [lindex $params 2]]
        lappend out $cell [dummies_at_drains $frows]
    }
    set out
} -result {idm_2x045 {} idm_5x1_ring {} idm_3x2_ring {} idm_p2x1_nring {}}

# slot_net names an odd slot after its right finger, so the walk sees dummy
# finger 4 of this row (refused by the check) beside drain slot 5.
test dummy-drain-3 {the walk itself finds a dummy beside a drain (control, bypassing check)} -body {
    dummies_at_drains DDAADADD
} -result {{row 1 finger 4 slot 5 on drain A}}

# ---- guard_ring_check -------------------------------------------------------

test ring-1 {ring width just below Cnt.a + 2 Cnt.c = 0.30 um is refused} -body {
    ::sautune::guard_ring_check 3 2 0.295
} -returnCodes error -match glob -result "*ring width 0.295 um is below Cnt.a + 2 Cnt.c = 0.3*"

test ring-2 {ring width 0.30 um is accepted} -body {
    ::sautune::guard_ring_check 3 2 0.30
} -result {}

foreach {name iw ih w} {
    iw-text   abc 2 0.5
    ih-text   3 2x 0.5
    w-text    3 2 wide
    iw-empty  "" 2 0.5
    iw-neg    -3 2 0.5
    ih-neg    3 -2 0.5
    w-neg     3 2 -0.5
    iw-zero   0 2 0.5
} {
    test ring-refuse-$name "guard ring size $iw x $ih, width '$w' is refused" -body \
        [list ::sautune::guard_ring_check $iw $ih $w] \
        -returnCodes error -match glob -result "guard_ring: * is not a positive number of um"
}

# ---- idm::opts and idm::plan ------------------------------------------------

test opts-1 {defaults} -body {
    ::sautune::idm::opts {}
} -result {-nets {} -s S -vss VSS -ring 0 -mos n}

test opts-2 {an unknown option is refused} -body {
    ::sautune::idm::opts {-ringwidth 0.5}
} -returnCodes error -match glob -result "*unknown option '-ringwidth'*"

test opts-3 {an odd option list is refused} -body {
    ::sautune::idm::opts {-ring 0.5 -s}
} -returnCodes error -match glob -result "*options come in pairs*"

proc plan {w l pat {nets {}}} { ::sautune::idm::plan $w $l $pat $nets S VSS }

test plan-1 {L one grid step below Gat.a3 = 0.45 um is refused} -body {
    plan 2 0.445 DAAD
} -returnCodes error -match glob -result "*L = 0.445 um is below Gat.a3 = 0.45 um*"

test plan-2 {L = 0.45 um is accepted} -body {
    dict get [plan 2 0.45 DAAD] fingers
} -result {A 4}

test plan-3 {finger W one grid step below a contact (0.30 um) is refused} -body {
    plan 0.295 1 DAAD
} -returnCodes error -match glob -result "*finger W = 0.295 um holds no contact*"

test plan-4 {finger W = 0.30 um is accepted} -body {
    dict get [plan 0.30 1 DAAD] fingers
} -result {A 4}

foreach {name w l} {w-text abc 1  l-empty 2 ""  w-neg -2 1  l-zero 2 0} {
    test plan-refuse-$name "W '$w', L '$l' is refused" -body [list plan $w $l DAAD] \
        -returnCodes error -match glob -result "*is not a positive number of um"
}

test plan-5 {-nets naming a letter the pattern lacks is refused} -body {
    plan 2 1 DAABBAAD {A {g IN d IN} C {g VC d VDD}}
} -returnCodes error -match glob -result "*nets name device C, which the pattern lacks"

test plan-6 {-nets entry without a drain is refused} -body {
    plan 2 1 DAAD {A {g IN}}
} -returnCodes error -match glob -result "*nets of A need g and d*"

test plan-7 {-nets that is not a dict fails} -body {
    plan 2 1 DAAD {A}
} -returnCodes error -match glob -result *

test plan-8 {a refused pattern is refused by the plan too} -body {
    plan 2 1 DAABBA
} -returnCodes error -match glob -result "*must begin and end with a dummy unit*"

test plan-9 {ports: VSS, S, then gate and drain of each device by letter} -body {
    dict get [plan 2 1 DAABBBBAAD] ports
} -result {VSS S GA DA GB DB}

test plan-10 {the port order does not follow the pattern's order (DBAD and DABD)} -body {
    list [dict get [plan 2 1 DBAD] ports] [dict get [plan 2 1 DABD] ports]
} -result {{VSS S GA DA GB DB} {VSS S GA DA GB DB}}

test plan-11 {mirror_core: gate and drain IN merged, each net once} -body {
    lassign [::sautune::mirror_core_params] w l pat - nets
    dict get [plan $w $l $pat $nets] ports
} -result {VSS S IN VG2 OUT VC VDD}

test plan-12 {a net shared by two devices appears once} -body {
    dict get [plan 2 1 DABD {A {g G d DA} B {g G d DB}}] ports
} -result {VSS S G DA DB}

test plan-13 {a source on the bulk net is one port and one column} -body {
    dict get [::sautune::idm::plan 1 4 DAABAAD {A {g IB d IB} B {g IB d PB}} VSS VSS] ports
} -result {VSS IB PB}

test plan-14 {device type p is kept in the plan, x is refused} -body {
    list [dict get [::sautune::idm::plan 2 1 DAAD {} S VDD p] mos] \
         [catch {::sautune::idm::plan 2 1 DAAD {} S VDD x} e] $e
} -result {p 1 {interdigitated_mirror: device type 'x' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)}}

# ---- SPICE writers ----------------------------------------------------------

test spice-1 {DAABBBBAAD 2/0.45: A and B 16 um in 8 fingers, dummies 8 um in 4} -body {
    set t [::sautune::interdigitated_mirror_spice idm_t 2 0.45 DAABBBBAAD]
    set out [list [lindex [split $t \n] 0]]
    foreach d {XMA XMB XMDUM} {
        set ln [devline $t $d]
        lappend out [lrange $ln 0 5] [param $ln w] [param $ln l] [param $ln ng]
    }
    set out
} -result {{.subckt idm_t VSS S GA DA GB DB} {XMA DA GA S VSS sg13_hv_nmos} 16.0 0.45 8.0 {XMB DB GB S VSS sg13_hv_nmos} 16.0 0.45 8.0 {XMDUM S VSS S VSS sg13_hv_nmos} 8.0 0.45 4.0}

test spice-2 {DAABBBBAAD: three device lines, no more} -body {
    llength [devlines [::sautune::interdigitated_mirror_spice idm_t 2 0.45 DAABBBBAAD]]
} -result 3

test spice-3 {mirror_core: each device 400 um in 40 fingers, dummies 16 fingers} -body {
    set t [::sautune::mirror_core_spice mc]
    set out [list [lindex [split $t \n] 0]]
    foreach d {XMA XMB XMC} {
        set ln [devline $t $d]
        lappend out [lrange $ln 1 4] [param $ln w] [param $ln ng]
    }
    set ln [devline $t XMDUM]
    lappend out [lrange $ln 1 4] [param $ln w] [param $ln ng] [llength [devlines $t]]
} -result {{.subckt mc VSS S IN VG2 OUT VC VDD} {IN IN S VSS} 400.0 40.0 {OUT VG2 S VSS} 400.0 40.0 {VDD VC S VSS} 400.0 40.0 {S VSS S VSS} 160.0 16.0 4}

test spice-4 {guard_ring_spice: one port, no device line} -body {
    set t [::sautune::guard_ring_spice ring_t 12 6 0.5 VSS]
    list [lindex [split $t \n] 0] [devlines $t]
} -result {{.subckt ring_t VSS} {}}

test spice-5 {guard_ring_spice refuses a ring too narrow for a contact} -body {
    ::sautune::guard_ring_spice ring_t 12 6 0.295 VSS
} -returnCodes error -match glob -result "*below Cnt.a + 2 Cnt.c*"

test spice-6 {interdigitated_mirror_spice refuses an unknown option} -body {
    ::sautune::interdigitated_mirror_spice idm_t 2 0.45 DAAD -ringg 1
} -returnCodes error -match glob -result "*unknown option*"

test spice-7 {-mos p: devices and dummies are sg13_hv_pmos on the bulk VDD} -body {
    set t [::sautune::interdigitated_mirror_spice idm_p 1 10 DAABAAD -mos p -s VDD -vss VDD \
        -nets {A {g PB d PB} B {g PB d TS}}]
    set out [list [lindex [split $t \n] 0]]
    foreach ln [devlines $t] { lappend out [lrange $ln 0 5] [param $ln ng] }
    set out
} -result {{.subckt idm_p VDD PB TS} {XMA PB PB VDD VDD sg13_hv_pmos} 8.0 {XMB TS PB VDD VDD sg13_hv_pmos} 2.0 {XMDUM VDD VDD VDD VDD sg13_hv_pmos} 4.0}

test spice-8 {-mos n is the default and gives sg13_hv_nmos} -body {
    set a [::sautune::interdigitated_mirror_spice idm_t 2 1 DAAD]
    set b [::sautune::interdigitated_mirror_spice idm_t 2 1 DAAD -mos n]
    list [expr {$a eq $b}] [lindex [devline $a XMA] 5]
} -result {1 sg13_hv_nmos}

test spice-9 {-mos x, an empty -mos and -mos P are refused} -body {
    set out {}
    foreach m {x {} P} {
        catch {::sautune::interdigitated_mirror_spice idm_t 2 1 DAAD -mos $m} e
        lappend out $e
    }
    set out
} -result {{interdigitated_mirror: device type 'x' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)} {interdigitated_mirror: device type '' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)} {interdigitated_mirror: device type 'P' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)}}

finish
