# ------------------------------------------------------------------------
# lib/common_centroid_pair.tcl
# Two matched hv MOS devices in a 2-D common centroid
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::ccp {}

# ---- options ----------------------------------------------------------------

# options and their defaults
proc ::sautune::ccp::opts {mos argl} {
    if {$mos ni {n p}} {
        error "common_centroid_pair: device type '$mos' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)"
    }
    set o [::sautune::options common_centroid_pair [dict create \
        -ga GA -da DA -gb GB -db DB -s S -b [dict get {n VSS p VDD} $mos] -ring 0] $argl]
    foreach k {-ga -da -gb -db -s -b} {
        ::sautune::check_net common_centroid_pair $k [dict get $o $k]
    }
    ::sautune::check_ring common_centroid_pair [dict get $o -ring]
    return $o
}

# ---- plan -------------------------------------------------------------------

# unit rows, dummies included, bottom first
proc ::sautune::ccp::unit_rows {fingers rows} {
    foreach {v what} [list $fingers "fingers a device" $rows "rows"] {
        if {![string is integer -strict $v] || $v < 1} {
            error "common_centroid_pair: $what '$v' is not a positive whole number"
        }
    }
    if {$fingers % 2} {
        error "common_centroid_pair: $fingers fingers a device is odd; units are two fingers around a drain"
    }
    set units [expr {$fingers / 2}]
    if {$units % $rows} {
        error "common_centroid_pair: $units units a device do not split evenly over $rows rows"
    }
    set k [expr {2 * $units / $rows}]
    set out [list [string repeat D [expr {$k + 2}]]]

    # ABBA ABBA ..., every other row swapped
    for {set r 0} {$r < $rows} {incr r} {
        set row D
        for {set i 0} {$i < $k} {incr i} {
            set a [expr {($i % 4 == 0 || $i % 4 == 3) == ($r % 2 == 0)}]
            append row [expr {$a ? "A" : "B"}]
        }
        lappend out ${row}D
    }
    lappend out [string repeat D [expr {$k + 2}]]
    return $out
}

# plan in the form of the interdigitated mirror's
proc ::sautune::ccp::plan {mos w l fingers rows o} {
    set who common_centroid_pair
    ::sautune::idm::check_size $who $w $l
    set urows [unit_rows $fingers $rows]
    set frows {}
    foreach row $urows {
        set f ""
        foreach c [split $row ""] { append f $c$c }
        lappend frows $f
    }
    # The dummy rows are left out of the check, which refuses a row of
    # dummies only.
    ::sautune::pattern::check [lrange $frows 1 end-1]
    set cen [::sautune::pattern::centroids $frows]
    lassign [dict get $cen A] xa ya
    lassign [dict get $cen B] xb yb
    if {abs($xa - $xb) > 1e-9 || abs($ya - $yb) > 1e-9} {
        error "$who: $fingers fingers a device in $rows row[expr {$rows == 1 ? "" : "s"}] ([join [lrange $urows 1 end-1] /]) have no common centroid"
    }
    set nets [dict create \
        A [dict create g [dict get $o -ga] d [dict get $o -da]] \
        B [dict create g [dict get $o -gb] d [dict get $o -db]]]
    set fing [::sautune::pattern::fingers $frows]
    lassign [::sautune::idm::nets $who $fing $nets [dict get $o -s] [dict get $o -b]] dev ports
    foreach {d g dr} $dev {
        if {$dr in [list [dict get $o -s] [dict get $o -b]]} {
            error "$who: the drain of $d is on [expr {$dr eq [dict get $o -s] ? "the source" : "the bulk"}] net '$dr'"
        }
    }
    return [dict create frows $frows fingers $fing dev $dev ports $ports mos $mos s [dict get $o -s] \
        units [join $urows /] centroids $cen]
}

# ---- drawing and netlist ----------------------------------------------------

# pair cell, returning its ports
proc ::sautune::common_centroid_pair {name mos w l fingers rows args} {
    set o [ccp::opts $mos $args]
    set P [ccp::plan $mos $w $l $fingers $rows $o]
    newcell $name
    set info [idm::draw 0 0 $w $l $P]
    idm::frame $info [dict get $P ports] [dict get $o -ring] $mos
    return [dict get $P ports]
}

# LVS subcircuit from the same plan
proc ::sautune::common_centroid_pair_spice {name mos w l fingers rows args} {
    set o [ccp::opts $mos $args]
    set P [ccp::plan $mos $w $l $fingers $rows $o]
    set out ".subckt $name [join [dict get $P ports]]\n"
    append out "* common-centroid pair [dict get $P units], finger $w/$l um\n"
    append out [idm::devices $P $w $l [dict get $o -s] [dict get $o -b]]
    append out ".ends $name\n"
    return $out
}
