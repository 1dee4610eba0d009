# ------------------------------------------------------------------------
# lib/cmim_array.tcl
# cap_cmim unit array with dummies and a map
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::cmim {}

# ---- map --------------------------------------------------------------------

# map rows, top first
proc ::sautune::cmim::rows {rows cols map} {
    foreach {v what} [list $rows rows $cols columns] {
        if {![string is integer -strict $v] || $v < 1} {
            error "cmim_array: $what '$v' is not a positive whole number"
        }
    }
    if {[string trim $map] eq ""} {
        error "cmim_array: empty map"
    }
    set out {}
    foreach row [split $map /] {
        set row [string trim $row]
        if {![regexp {^[A-Z]+$} $row]} {
            error "cmim_array: map row '$row' has a character other than A to Z"
        }
        if {[string length $row] != $cols} {
            error "cmim_array: map row '$row' has [string length $row] units, not $cols"
        }
        lappend out $row
    }
    if {[llength $out] != $rows} {
        error "cmim_array: map has [llength $out] rows, not $rows"
    }
    return $out
}

# units of each capacitor, dummies left out
proc ::sautune::cmim::units {maprows} {
    set count [dict create]
    foreach row $maprows {
        foreach c [split $row ""] {
            if {$c ne "D"} { dict incr count $c }
        }
    }
    set out [dict create]
    foreach k [lsort [dict keys $count]] {
        dict set out $k [dict get $count $k]
    }
    return $out
}

# centroids {x y} in unit pitches
proc ::sautune::cmim::centroid {maprows} {
    return [::sautune::pattern::centroids [lreverse $maprows]]
}

# checkerboard map
proc ::sautune::cmim::checker {rows cols} {
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ""
        for {set c 0} {$c < $cols} {incr c} {
            append row [expr {($r + $c) % 2 ? "B" : "A"}]
        }
        lappend out $row
    }
    return [join $out /]
}

# ABBA rows, every other row swapped
proc ::sautune::cmim::abba {rows cols} {
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ""
        for {set c 0} {$c < $cols} {incr c} {
            append row [expr {(($c + 1) / 2 + $r) % 2 ? "B" : "A"}]
        }
        lappend out $row
    }
    return [join $out /]
}

# ---- options and plan -------------------------------------------------------

# options and their defaults
proc ::sautune::cmim::opts {argl} {
    set o [::sautune::options cmim_array {-caps {} -nets {} -rail VSS} $argl]
    ::sautune::check_net cmim_array "rail net" [dict get $o -rail]
    return $o
}

# geometry (um)
proc ::sautune::cmim::geo {} {
    set tm [::sautune::rule TM1.a]
    # pad for one TopVia1 cut with its Metal5 enclosure
    set pad [::sautune::snap [expr {[::sautune::rule TV1.a] + 2 * [::sautune::rule TV1.c]}]]
    # The contact area is inset 0.20 um from the MIM edge so that no
    # TopMetal1 edge falls on it, as in the kit's own generator.
    return [dict create \
        plate    [::sautune::rule MIM.c] \
        inset    0.20 \
        gap      [::sautune::rule Mn.f] \
        pad      $pad \
        top      $tm \
        trackw   0.30 \
        pitch    0.80 \
        via      0.26 \
        drop     0.75 \
        busw     0.40 \
        bus0     1.00 \
        buspitch 0.80 \
        pinlen   1.60]
}

# least unit sides
proc ::sautune::cmim::least {} {
    set G [geo]
    dict with G {}
    set wmin [expr {max([::sautune::rule MIM.a], $top + 2 * $inset)}]
    # The top pad reaches drop + via/2 + 0.05 below the tab centre and
    # pad/2 above it, and the bottom tab keeps Mn.f from the pad. The tab
    # centre lies inset + top/2 below the head of the MIM.
    set below [expr {$drop + $via / 2.0 + 0.05}]
    set lmin [expr {max($wmin, $pad + $gap + $below + $inset + $top / 2.0)}]
    return [list [::sautune::snap [expr {ceil($wmin / 0.05) * 0.05}]] [::sautune::snap [expr {ceil($lmin / 0.05) * 0.05}]]]
}

# plan shared by the drawing and the netlist writer
proc ::sautune::cmim::plan {w l rows cols map o} {
    ::sautune::check_um cmim_array "unit W" $w
    ::sautune::check_um cmim_array "unit L" $l
    lassign [least] wmin lmin
    if {$w < $wmin - 1e-9 || $l < $lmin - 1e-9} {
        error "cmim_array: unit $w x $l um is below the least $wmin x $lmin um (MIM.a, TM1.a, the tabs)"
    }
    if {$w * $l > [::sautune::rule MIM.g] + 1e-9} {
        error "cmim_array: unit $w x $l um is above MIM.g = [::sautune::rule MIM.g] um2"
    }
    set maprows [rows $rows $cols $map]
    set units [units $maprows]
    if {[dict size $units] == 0} {
        error "cmim_array: map '$map' holds dummies only"
    }
    set caps [dict get $o -caps]
    if {[llength $caps]} {
        foreach k $caps {
            if {![regexp {^[A-CE-Z]$} $k]} {
                error "cmim_array: -caps entry '$k' is not a capacitor letter (A to Z but D)"
            }
            if {![dict exists $units $k]} {
                error "cmim_array: capacitor $k has no unit in the map"
            }
        }
        dict for {k n} $units {
            if {$k ni $caps} {
                error "cmim_array: map letter $k is not one of the capacitors [join $caps {, }]"
            }
        }
    }
    set nets [dict get $o -nets]
    dict for {k m} $nets {
        if {![dict exists $units $k]} {
            error "cmim_array: -nets names capacitor $k, which has no unit in the map"
        }
        if {[llength $m] % 2 || ![dict exists $m t] || ![dict exists $m b] || [dict size $m] != 2} {
            error "cmim_array: nets of $k need t and b, got '$m'"
        }
    }
    set rail [dict get $o -rail]
    set capnets [dict create]
    dict for {k n} $units {
        if {[dict exists $nets $k]} {
            set t [dict get $nets $k t]
            set b [dict get $nets $k b]
        } else {
            set t T$k
            set b B$k
        }
        if {$t eq $b} {
            error "cmim_array: capacitor $k has both plates on $t"
        }
        # A bottom plate may share the rail, as a capacitor to ground does.
        if {$t eq $rail} {
            error "cmim_array: capacitor $k has a plate on the rail $rail"
        }
        dict set capnets $k [list $t $b]
    }

    # ports, each top then bottom, the rail last
    set ports {}
    dict for {k tb} $capnets {
        foreach n $tb {
            if {$n ni $ports} { lappend ports $n }
        }
    }
    if {$rail ni $ports} { lappend ports $rail }

    # tracks in order: the tops, the rail, the bottoms
    # The rail track between them shields the bottom tracks from the top
    # tracks along the whole array.
    set tracks {}
    foreach i {0 1} {
        dict for {k tb} $capnets {
            set n [lindex $tb $i]
            if {$n ni $tracks} { lappend tracks $n }
        }
        if {$i == 0} { lappend tracks $rail }
    }

    # grid with its ring of dummies, top row first
    set edge [string repeat D [expr {$cols + 2}]]
    set grid [list $edge]
    foreach row $maprows { lappend grid D${row}D }
    lappend grid $edge
    return [dict create maprows $maprows units $units capnets $capnets \
        rail $rail ports $ports tracks $tracks grid $grid \
        dummies [regexp -all D [join $grid ""]]]
}

# ---- drawing ----------------------------------------------------------------

# square of side S centred on (x,y)
proc ::sautune::cmim::square {layer x y s} {
    set h [expr {$s / 2.0}]
    ::sautune::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# array cell, returning its ports
proc ::sautune::cmim_array {name w l rows cols map args} {
    set o [cmim::opts $args]
    set P [cmim::plan $w $l $rows $cols $map $o]
    newcell $name
    set G [cmim::geo]
    dict with G {}
    set tracks [dict get $P tracks]
    set rail [dict get $P rail]
    set capnets [dict get $P capnets]
    set grid [dict get $P grid]
    set nr [llength $grid]
    set nc [string length [lindex $grid 0]]

    # channel right of each column, unit pitch
    # The first track lies Mn.f plus half a pad off the plate, and the last
    # top pad keeps TM1.b from the next column's top plate.
    set off0 [expr {$gap + $pad / 2.0}]
    set last [expr {$off0 + ([llength $tracks] - 1) * $pitch}]
    set chan [expr {max($last + $pad / 2.0 + $gap, \
        $last + $top / 2.0 + [::sautune::rule TM1.b] - $plate - $inset, \
        $last + $top / 2.0 + [::sautune::rule MIM.e] - $plate)}]
    set chan [::sautune::snap [expr {ceil($chan / 0.05) * 0.05}]]
    set px [expr {$w + 2 * $plate + $chan}]
    set py [expr {$l + 2 * $plate + $gap}]

    # track x, relative to its column
    set tx [dict create]
    set i 0
    foreach n $tracks {
        dict set tx $n [expr {$w + $plate + $off0 + $i * $pitch}]
        incr i
    }

    # bus y below the array
    set ybus [dict create]
    set i 0
    foreach n $tracks {
        dict set ybus $n [expr {-$plate - $bus0 - $i * $buspitch}]
        incr i
    }
    set ytop [expr {($nr - 1) * $py + $l + $plate}]

    # units
    for {set r 0} {$r < $nr} {incr r} {
        set row [lindex $grid $r]
        set y0 [expr {($nr - 1 - $r) * $py}]
        for {set j 0} {$j < $nc} {incr j} {
            set k [string index $row $j]
            set x0 [expr {$j * $px}]
            if {$k eq "D"} {
                set tnet $rail
                set bnet $rail
            } else {
                lassign [dict get $capnets $k] tnet bnet
            }

            # plates
            rect m5 [expr {$x0 - $plate}] [expr {$y0 - $plate}] [expr {$x0 + $w + $plate}] [expr {$y0 + $l + $plate}]
            rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
            rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $w - $inset}] [expr {$y0 + $l - $inset}]

            # bottom tab to its track
            set xb [expr {$x0 + [dict get $tx $bnet]}]
            rect m5 [expr {$x0 + $w + $plate}] $y0 [expr {$xb + $pad / 2.0}] [expr {$y0 + $pad}]
            cmim::square via4 $xb [expr {$y0 + $pad / 2.0}] $via

            # top tab, TopVia1 onto a pad, Via4 below it
            set xt [expr {$x0 + [dict get $tx $tnet]}]
            set yt [expr {$y0 + $l - $inset - $top / 2.0}]
            rect m6 [expr {$x0 + $w - $inset}] [expr {$yt - $top / 2.0}] [expr {$xt + $top / 2.0}] [expr {$yt + $top / 2.0}]
            rect m5 [expr {$xt - $pad / 2.0}] [expr {$yt - $drop - $via / 2.0 - 0.05}] [expr {$xt + $pad / 2.0}] [expr {$yt + $pad / 2.0}]
            cmim::square via5 $xt $yt $pad
            cmim::square via4 $xt [expr {$yt - $drop}] $via
        }
    }

    # tracks down to their buses
    set xr 0
    for {set j 0} {$j < $nc} {incr j} {
        foreach n $tracks {
            set x [expr {$j * $px + [dict get $tx $n]}]
            set yb [dict get $ybus $n]
            rect m4 [expr {$x - $trackw / 2.0}] [expr {$yb - $busw / 2.0}] [expr {$x + $trackw / 2.0}] $ytop
            cmim::square via3 $x $yb $via
            set xr [expr {max($xr, $x + $busw)}]
        }
    }

    # buses and ports
    set xl [expr {-$plate - $pinlen - 0.5}]
    foreach n $tracks {
        set yb [dict get $ybus $n]
        rect m3 $xl [expr {$yb - $busw / 2.0}] $xr [expr {$yb + $busw / 2.0}]
    }
    set idx 0
    foreach n [dict get $P ports] {
        incr idx
        set yb [dict get $ybus $n]
        pin $n m3 $xl [expr {$yb - $busw / 2.0}] [expr {$xl + $pinlen}] [expr {$yb + $busw / 2.0}] $idx
    }
    return [dict get $P ports]
}

# ---- netlist ----------------------------------------------------------------

# LVS subcircuit from the same plan
# Each capacitor is one cap_cmim line with m its unit count.
proc ::sautune::cmim_array_spice {name w l rows cols map args} {
    set o [cmim::opts $args]
    set P [cmim::plan $w $l $rows $cols $map $o]
    set rail [dict get $P rail]
    set out ".subckt $name [join [dict get $P ports]]\n"
    append out "* cap_cmim array, $rows x $cols active units of $w x $l um, map $map\n"
    dict for {k n} [dict get $P units] {
        lassign [dict get $P capnets $k] t b
        append out "XC$k $t $b cap_cmim w=${w}u l=${l}u m=$n\n"
    }
    append out "XCDUM $rail $rail cap_cmim w=${w}u l=${l}u m=[dict get $P dummies]\n"
    append out ".ends $name\n"
    return $out
}
