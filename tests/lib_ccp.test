# ------------------------------------------------------------------------
# tests/lib_ccp.test
# NWell ring and common-centroid pair plans and writers
# ------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] tcl_setup.tcl]

# ---- rules ------------------------------------------------------------------

test ccp-rules-1 {NWell rules of the kit's deck: NW.c1 and NW.e1 0.62 um} -body {
    list [::sautune::rule NW.c1] [::sautune::rule NW.e1]
} -result {0.62 0.62}

# ---- guard ring kind --------------------------------------------------------

test nring-1 {kind n at the least width 0.30 um is accepted} -body {
    ::sautune::guard_ring_check 3 2 0.30 n
} -result {}

test nring-2 {kind n 0.295 um wide is refused like the p ring} -body {
    ::sautune::guard_ring_check 3 2 0.295 n
} -returnCodes error -match glob -result "*ring width 0.295 um is below Cnt.a + 2 Cnt.c = 0.3*"

foreach {name kind} {upper N  word nwell  empty ""  list {n p}} {
    test nring-refuse-$name "guard ring kind '$kind' is refused" -body \
        [list ::sautune::guard_ring_check 3 2 0.5 $kind] \
        -returnCodes error -match glob -result "guard_ring: kind * is neither p*nor n*"
}

test nring-3 {guard_ring_spice of an n ring: one port, no device, says n+ NWell} -body {
    set t [::sautune::guard_ring_spice ring_n 12 6 0.5 VDD n]
    list [lindex [split $t \n] 0] [devlines $t] [string match "*n+ NWell ring*" $t]
} -result {{.subckt ring_n VDD} {} 1}

test nring-4 {guard_ring_spice of the default kind is the p ring's text as before} -body {
    ::sautune::guard_ring_spice ring_t 12 6 0.5 VSS
} -result ".subckt ring_t VSS\n* p+ ring 12 x 6 um inside, 0.5 um wide: a substrate tie, no device\n.ends ring_t\n"

test nring-5 {guard_ring_spice refuses a garbled kind} -body {
    ::sautune::guard_ring_spice ring_n 12 6 0.5 VDD q
} -returnCodes error -match glob -result "*kind 'q' is neither*"

# ---- unit rows --------------------------------------------------------------

proc rows {f r} { join [::sautune::ccp::unit_rows $f $r] / }

test ccp-rows-1 {4 fingers in 1 row: ABBA between dummy rows} -body {
    rows 4 1
} -result DDDDDD/DABBAD/DDDDDD

test ccp-rows-2 {4 fingers in 2 rows: AB over BA} -body {
    rows 4 2
} -result DDDD/DABD/DBAD/DDDD

test ccp-rows-3 {8 fingers in 2 rows: ABBA over BAAB} -body {
    rows 8 2
} -result DDDDDD/DABBAD/DBAABD/DDDDDD

test ccp-rows-4 {12 fingers in 2 rows: ABBAAB over BAABBA} -body {
    rows 12 2
} -result DDDDDDDD/DABBAABD/DBAABBAD/DDDDDDDD

foreach {name f r pat} {
    odd      3  1  "*3 fingers a device is odd*"
    uneven   4  4  "*2 units a device do not split evenly over 4 rows*"
    zero     0  1  "*fingers a device '0' is not a positive whole number*"
    text     4x 1  "*fingers a device '4x' is not a positive whole number*"
    float    4  1.5 "*rows '1.5' is not a positive whole number*"
    rows0    4  0  "*rows '0' is not a positive whole number*"
    empty    "" 1  "*fingers a device '' is not*"
} {
    test ccp-rows-refuse-$name "fingers '$f', rows '$r' are refused" -body \
        [list ::sautune::ccp::unit_rows $f $r] -returnCodes error -match glob -result $pat
}

# ---- centroids --------------------------------------------------------------

proc frows {urows} {
    set out {}
    foreach row [split $urows /] {
        set f ""
        foreach c [split $row ""] { append f $c$c }
        lappend out $f
    }
    return $out
}

# the measure itself, on rows that are no common centroid, in both orders
test ccp-cen-1 {centroids of DABD: A left of centre, B right, same row} -body {
    ::sautune::pattern::centroids [frows DABD]
} -result {A {-1.0 0.0} B {1.0 0.0}}

test ccp-cen-2 {centroids of DBAD: the same, mirrored} -body {
    ::sautune::pattern::centroids [frows DBAD]
} -result {A {1.0 0.0} B {-1.0 0.0}}

test ccp-cen-3 {centroids of DAAD/DBBD and DBBD/DAAD: apart in y, both orders} -body {
    list [::sautune::pattern::centroids [frows DAAD/DBBD]] [::sautune::pattern::centroids [frows DBBD/DAAD]]
} -result {{A {0.0 -0.5} B {0.0 0.5}} {A {0.0 0.5} B {0.0 -0.5}}}

test ccp-cen-4 {dummy rows do not move a centroid} -body {
    ::sautune::pattern::centroids [frows DDDD/DABD/DBAD/DDDD]
} -result {A {0.0 0.0} B {0.0 0.0}}

# accepted: 4/1 4/2, 8/1 8/2 8/4, 12/1 12/2 12/3, 16/1 16/2 16/4 (units a
# device split evenly, and no odd count of units a row in an odd row count)
test ccp-cen-5 {every accepted split up to 16 fingers and 4 rows: both centroids at the centre} -body {
    set bad {}
    set n 0
    foreach f {4 6 8 10 12 14 16} {
        foreach r {1 2 3 4} {
            if {[catch {::sautune::ccp::plan n 1 1 $f $r [::sautune::ccp::opts n {}]} P]} continue
            incr n
            dict for {d c} [dict get $P centroids] {
                if {$c ne {0.0 0.0}} { lappend bad "$f/$r $d $c" }
            }
        }
    }
    list $n $bad
} -result {11 {}}

foreach {name f r} {two 2 1  six-one 6 1  six-three 6 3  ten-five 10 5} {
    test ccp-cen-refuse-$name "$f fingers in $r rows have no common centroid: refused" -body \
        [list ::sautune::ccp::plan n 1 1 $f $r [::sautune::ccp::opts n {}]] \
        -returnCodes error -match glob -result "*have no common centroid"
}

# ---- options and plan -------------------------------------------------------

test ccp-opts-1 {defaults: bulk VSS for n, VDD for p, no ring} -body {
    list [::sautune::ccp::opts n {}] [dict get [::sautune::ccp::opts p {}] -b]
} -result {{-ga GA -da DA -gb GB -db DB -s S -b VSS -ring 0} VDD}

foreach {name mos argl pat} {
    type-N     N {}                "*device type 'N' is neither n*"
    type-empty "" {}               "*device type '' is neither n*"
    unknown    n {-bulk VSS}       "*unknown option '-bulk'*"
    odd        n {-ring}           "*options come in pairs*"
    ring-thin  n {-ring 0.295}     "*below Cnt.a + 2 Cnt.c*"
    ring-neg   p {-ring -0.5}      "*-ring '-0.5' is not 0*"
    ring-text  p {-ring wide}      "*-ring 'wide' is not 0*"
    net-space  n {-ga {G A}}       "*-ga 'G A' is not a net name*"
    net-empty  n {-s {}}           "*-s '' is not a net name*"
} {
    test ccp-opts-refuse-$name "options $mos '$argl' are refused" -body \
        [list ::sautune::ccp::opts $mos $argl] -returnCodes error -match glob -result $pat
}

proc cplan {mos w l f r args} {
    ::sautune::ccp::plan $mos $w $l $f $r [::sautune::ccp::opts $mos $args]
}

test ccp-plan-1 {L one grid step below Gat.a3 is refused} -body {
    cplan n 1 0.445 4 1
} -returnCodes error -match glob -result "common_centroid_pair: L = 0.445 um is below Gat.a3*"

test ccp-plan-2 {finger W one grid step below a contact is refused} -body {
    cplan p 0.295 1 4 1
} -returnCodes error -match glob -result "common_centroid_pair: finger W = 0.295 um holds no contact*"

test ccp-plan-3 {the least W and L are accepted} -body {
    dict get [cplan p 0.30 0.45 4 1] fingers
} -result {A 4 B 4}

test ccp-plan-4 {a drain on the source net is refused} -body {
    cplan n 1 1 4 1 -da S
} -returnCodes error -match glob -result "*drain of A is on the source net 'S'"

test ccp-plan-5 {a drain on the bulk net is refused} -body {
    cplan p 1 1 4 1 -db VDD
} -returnCodes error -match glob -result "*drain of B is on the bulk net 'VDD'"

test ccp-plan-6 {ports: bulk, source, gate and drain of A, of B} -body {
    list [dict get [cplan n 1 1 4 1] ports] \
         [dict get [cplan p 1 1 4 1 -ga INP -gb INN -da OUTN -db OUTP -s TAIL] ports]
} -result {{VSS S GA DA GB DB} {VDD TAIL INP OUTN INN OUTP}}

test ccp-plan-7 {a diode-connected load: gate and drain of A on one net, once} -body {
    dict get [cplan p 1 1 4 2 -ga X -da X -gb X -db OUT] ports
} -result {VDD S X OUT}

test ccp-plan-8 {every device row passes the pattern rules (no dummy beside a drain)} -body {
    set P [cplan n 1 1 8 2]
    ::sautune::pattern::check [lrange [dict get $P frows] 1 end-1]
} -result 1

# ---- writer -----------------------------------------------------------------

test ccp-spice-1 {n, 5/5 um, 4 fingers, 2 rows: A and B 20 um in 4, dummies 120 um in 24} -body {
    set t [::sautune::common_centroid_pair_spice ccp_t n 5 5 4 2 -ring 0.5]
    set out [list [lindex [split $t \n] 0]]
    foreach d {XMA XMB XMDUM} {
        set ln [devline $t $d]
        lappend out [lrange $ln 0 5] [param $ln w] [param $ln l] [param $ln ng]
    }
    lappend out [llength [devlines $t]]
} -result {{.subckt ccp_t VSS S GA DA GB DB} {XMA DA GA S VSS sg13_hv_nmos} 20.0 5.0 4.0 {XMB DB GB S VSS sg13_hv_nmos} 20.0 5.0 4.0 {XMDUM S VSS S VSS sg13_hv_nmos} 120.0 5.0 24.0 3}

test ccp-spice-2 {p: the pmos model, bulk and dummy gates on VDD} -body {
    set t [::sautune::common_centroid_pair_spice ccp_t p 1 1 4 1]
    list [lrange [devline $t XMA] 0 5] [lrange [devline $t XMDUM] 0 5] [param [devline $t XMDUM] ng]
} -result {{XMA DA GA S VDD sg13_hv_pmos} {XMDUM S VDD S VDD sg13_hv_pmos} 28.0}

test ccp-spice-3 {dummy fingers: both ends of every row and two full dummy rows} -body {
    # 4 fingers, 1 row: 12 fingers a row, 3 rows, 8 of them A or B
    param [devline [::sautune::common_centroid_pair_spice ccp_t n 1 1 4 1] XMDUM] ng
} -result 28.0

test ccp-spice-4 {the writer refuses what the plan refuses} -body {
    ::sautune::common_centroid_pair_spice ccp_t n 1 1 2 1
} -returnCodes error -match glob -result "*no common centroid"

test ccp-spice-5 {every instance of the cell list: the writer runs, A and B equal} -body {
    source [file join $root blocks prims_list.tcl]
    set out {}
    foreach {cell prim params} $::sautune_cells {
        if {$prim ne "common_centroid_pair"} continue
        set t [::sautune::common_centroid_pair_spice $cell {*}$params]
        set a [devline $t XMA]
        set b [devline $t XMB]
        lappend out $cell [expr {[param $a w] * [param $a l]}] [expr {[lrange $a 5 end] eq [lrange $b 5 end]}]
    }
    set out
} -result {ccp_n100_ring 100.0 1 ccp_p100_nring 100.0 1 ccp_n4 4.0 1 ccp_p4 4.0 1}

finish
