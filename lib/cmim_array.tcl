# ------------------------------------------------------------------------
# lib/cmim_array.tcl
# cap_cmim unit array with dummies and a map
# ------------------------------------------------------------------------
#
# Units of W x L um of MIM on a grid, the active ROWS x COLS of them
# assigned to capacitors by a map such as "ABAB/BABA" (rows top to bottom,
# separated by "/"; any capital letter names a capacitor, D an inner
# dummy). A ring of dummy units surrounds the active grid; a dummy has both
# plates on the rail net.
#
# Each unit is a Metal5 bottom plate MIM.c larger than the MIM, the MIM,
# and a TopMetal1 top plate over the MIM contact area. Right of every
# column is a channel with one vertical Metal4 track per net: the top
# plates' tracks, the rail, then the bottom plates' tracks. The rail
# shields each bottom track from the top tracks along the whole array, and
# every bottom tab crosses every top track once, so the coupling that adds
# to a capacitor is the same for each. A unit reaches its tracks by two
# tabs into its channel:
#   bottom plate  a Metal5 tab at the foot of the plate, Via4 to the track;
#   top plate     a TopMetal1 tab at the head of the plate, TopVia1 onto
#                 a Metal5 pad, Via4 to the track.
# Below the array one Metal3 bus per net joins its tracks; each bus carries
# its port label at the left end.

namespace eval ::sautune {}
namespace eval ::sautune::cmim {}

# ---- map ----------------------------------------------------------------

# Split a map into ROWS strings of COLS letters; refuse anything else.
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

# Units of each capacitor: a dict letter -> count, letters sorted, D left out.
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

# Centroid of each capacitor in unit pitches from the centre of the map:
# a dict letter -> {x y}, y upwards.
proc ::sautune::cmim::centroid {maprows} {
    set nr [llength $maprows]
    set sx [dict create]
    set sy [dict create]
    set n [dict create]
    set r 0
    foreach row $maprows {
        set nc [string length $row]
        set y [expr {($nr - 1) / 2.0 - $r}]
        for {set c 0} {$c < $nc} {incr c} {
            set k [string index $row $c]
            if {$k eq "D"} continue
            set x [expr {$c - ($nc - 1) / 2.0}]
            dict incr n $k
            foreach {d v} [list sx $x sy $y] {
                if {[dict exists [set $d] $k]} {
                    dict set $d $k [expr {[dict get [set $d] $k] + $v}]
                } else {
                    dict set $d $k $v
                }
            }
        }
        incr r
    }
    set out [dict create]
    foreach k [lsort [dict keys $n]] {
        set m [dict get $n $k]
        dict set out $k [list [expr {[dict get $sx $k] / $m}] [expr {[dict get $sy $k] / $m}]]
    }
    return $out
}

# Map generators: a checkerboard of A and B, and rows of ABBA/BAAB.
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

# ---- options and plan -----------------------------------------------------

# Options of the drawing proc and the writer, with defaults:
#   -caps {}     the capacitor letters expected, each with a unit at least;
#                empty takes the letters of the map
#   -nets {}     letter -> {t TOPNET b BOTTOMNET}; default T<letter>, B<letter>
#   -rail VSS    the net of the dummies' plates
proc ::sautune::cmim::opts {argl} {
    set o [dict create -caps {} -nets {} -rail VSS]
    if {[llength $argl] % 2} {
        error "cmim_array: options come in pairs, got '$argl'"
    }
    foreach {k v} $argl {
        if {![dict exists $o $k]} {
            error "cmim_array: unknown option '$k' (-caps -nets -rail)"
        }
        dict set o $k $v
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o -rail]]} {
        error "cmim_array: rail net '[dict get $o -rail]' is not a net name"
    }
    return $o
}

# Geometry constants, each from the rules it must meet.
proc ::sautune::cmim::geo {} {
    set tm [::sautune::rule TM1.a]
    # one TopVia1 cut with its Metal5 enclosure
    set pad [::sautune::snap [expr {[::sautune::rule TV1.a] + 2 * [::sautune::rule TV1.c]}]]
    # inset: the contact area stays 0.2 um inside the MIM, so no TopMetal1
    # edge falls on the MIM edge (the kit's own generator does the same)
    return [dict create \
        plate [::sautune::rule MIM.c] \
        inset 0.20 \
        gap [::sautune::rule Mn.f] \
        pad $pad \
        top $tm \
        trackw 0.30 \
        pitch 0.80 \
        via 0.26 \
        drop 0.75 \
        busw 0.40 \
        bus0 1.00 \
        buspitch 0.80 \
        pinlen 1.60]
}

# The least unit sides: the top plate holds a TopMetal1 of TM1.a inside the
# inset, and the bottom tab sits Mn.f below the top pad.
proc ::sautune::cmim::least {} {
    set G [geo]
    dict with G {}
    set wmin [expr {max([::sautune::rule MIM.a], $top + 2 * $inset)}]
    # pad spans from (drop + via/2 + enclosure) below the tab centre to
    # pad/2 above it; the tab centre is inset + top/2 below the MIM's head
    set below [expr {$drop + $via / 2.0 + 0.05}]
    set lmin [expr {max($wmin, $pad + $gap + $below + $inset + $top / 2.0)}]
    return [list [::sautune::snap [expr {ceil($wmin / 0.05) * 0.05}]] [::sautune::snap [expr {ceil($lmin / 0.05) * 0.05}]]]
}

# The plan shared by the drawing proc and the writer.
proc ::sautune::cmim::plan {w l rows cols map o} {
    foreach {v what} [list $w W $l L] {
        if {![string is double -strict $v] || $v <= 0} {
            error "cmim_array: unit $what '$v' is not a positive number of um"
        }
        if {abs($v - [::sautune::snap $v]) > 1e-9} {
            error "cmim_array: unit $what = $v um is off the 5 nm grid"
        }
    }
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
        if {$rail in [list $t $b]} {
            error "cmim_array: capacitor $k has a plate on the rail $rail"
        }
        dict set capnets $k [list $t $b]
    }
    # ports: each capacitor's top then bottom, the rail last
    set ports {}
    dict for {k tb} $capnets {
        foreach n $tb {
            if {$n ni $ports} { lappend ports $n }
        }
    }
    lappend ports $rail
    # tracks: every top, the rail, every bottom
    set tracks {}
    foreach i {0 1} {
        dict for {k tb} $capnets {
            set n [lindex $tb $i]
            if {$n ni $tracks} { lappend tracks $n }
        }
        if {$i == 0} { lappend tracks $rail }
    }
    # the whole grid with its ring of dummies, top row first
    set edge [string repeat D [expr {$cols + 2}]]
    set grid [list $edge]
    foreach row $maprows { lappend grid D${row}D }
    lappend grid $edge
    return [dict create maprows $maprows units $units capnets $capnets \
        rail $rail ports $ports tracks $tracks grid $grid \
        dummies [regexp -all D [join $grid ""]]]
}

# ---- drawing --------------------------------------------------------------

# a square of side S centred on (x,y)
proc ::sautune::cmim::square {layer x y s} {
    set h [expr {$s / 2.0}]
    ::sautune::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw the array as cell NAME. Returns its ports.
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

    # channel: first track Mn.f plus half a pad off the plate, the next
    # neighbour's top plate TM1.b off the last top pad
    set off0 [expr {$gap + $pad / 2.0}]
    set last [expr {$off0 + ([llength $tracks] - 1) * $pitch}]
    set chan [expr {max($last + $pad / 2.0 + $gap, \
        $last + $top / 2.0 + [::sautune::rule TM1.b] - $plate - $inset, \
        $last + $top / 2.0 + [::sautune::rule MIM.e] - $plate)}]
    set chan [::sautune::snap [expr {ceil($chan / 0.05) * 0.05}]]
    set px [expr {$w + 2 * $plate + $chan}]
    set py [expr {$l + 2 * $plate + $gap}]

    # track x of net N in the channel of column j
    set tx [dict create]
    set i 0
    foreach n $tracks {
        dict set tx $n [expr {$w + $plate + $off0 + $i * $pitch}]
        incr i
    }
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

# ---- netlist --------------------------------------------------------------

# The LVS subcircuit from the same plan: one cap_cmim line a capacitor with
# m = its units, top plate first, and one for the dummies on the rail.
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
