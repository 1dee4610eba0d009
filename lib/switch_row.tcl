# ------------------------------------------------------------------------
# lib/switch_row.tcl
# Row of hv NMOS switch pairs with their inverter
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::swr {}

# ---- geometry ---------------------------------------------------------------

# offsets (um)
# Heights are from the diffusion bottom yd and its top yt. The row spans
# yd - below to yt + above, so rows stacked at that pitch share the NWell
# and the VDD column of their inverters.
proc ::sautune::swr::geo {w l} {
    set sd [dict get [::sautune::idm::geo] sd]
    set well [expr {max([::sautune::rule NW.c1], [::sautune::rule NW.e1])}]
    set G [dict create \
        sd          $sd \
        unit        [::sautune::snap [expr {3 * $sd + 2 * $l}]] \
        space       0.70 \
        stripe      0.26 \
        pad         0.25 \
        bus         0.30 \
        even_y      0.20 \
        odd_y       0.70 \
        tie_gap     0.45 \
        tie         0.50 \
        above       1.40 \
        well        $well \
        well_tie    0.50 \
        pmos_gap    0.40 \
        pmos_w      [expr {2 * $w}] \
        pmos_rise   0.50]
    dict with G {
        set below [::sautune::snap [expr {max(1.40, $pmos_w - $w - $pmos_rise + $well)}]]
        set inv [::sautune::snap [expr {3 * $well + $well_tie + $pmos_gap + 2 * (2 * $sd + $l) + 1.00}]]
    }
    return [dict merge $G [dict create below $below inv $inv]]
}

# ---- plan -------------------------------------------------------------------

# options and their defaults
proc ::sautune::swr::opts {argl} {
    set o [::sautune::options switch_row {-odd T -even TB -vss VSS -vdd VDD -inverter 1} $argl]
    foreach k {-odd -even -vss -vdd} {
        ::sautune::check_net switch_row $k [dict get $o $k]
    }
    if {[dict get $o -inverter] ni {0 1}} {
        error "switch_row: -inverter '[dict get $o -inverter]' is neither 0 nor 1"
    }
    set names [lmap k {-odd -even -vss -vdd} { dict get $o $k }]
    if {[llength [lsort -unique $names]] != 4} {
        error "switch_row: the gate, bulk and supply nets ([join $names]) are not four different nets"
    }
    return $o
}

# size and place checks
# Centres are the shared drains, ascending, a unit and a space apart, and
# clear of the inverter that stands left of x0 + inv.
proc ::sautune::swr::plan {x0 w l centres inverter} {
    ::sautune::idm::check_size switch_row $w $l
    set G [geo $w $l]
    if {![string is double -strict $x0]} {
        error "switch_row: left edge '$x0' is not a number of um"
    }
    if {[llength $centres] == 0} {
        error "switch_row: no unit centre given"
    }
    set least [expr {[dict get $G unit] + [dict get $G space]}]
    set first [expr {$x0 + ($inverter ? [dict get $G inv] : 0.5) + [dict get $G unit] / 2.0}]
    set last ""
    foreach x $centres {
        if {![string is double -strict $x] || abs($x - [::sautune::snap $x]) > 1e-9} {
            error "switch_row: unit centre '$x' is not a number on the 5 nm grid"
        }
        if {$last eq "" && $x < $first - 1e-9} {
            error "switch_row: unit centre $x um lies left of [::sautune::snap $first] um, on the inverter or the row's edge"
        }
        if {$last ne "" && $x - $last < $least - 1e-9} {
            error "switch_row: unit centres $last and $x um are less than [::sautune::snap $least] um apart"
        }
        set last $x
    }
    return $G
}

# ---- drawing ----------------------------------------------------------------

# row from left edge x0, diffusion bottom yd
# Unit i joins its outer slots (inputs 2i and 2i+1) to the middle slot
# (node i), gated by -even on the left and -odd on the right. The inverter
# makes -even from -odd. The returned dict holds the row's bounds, the M2
# landing points of the inputs (src,I: {xleft xright y}) and nodes
# (drn,I: {x y}), the tie strip's centre y, the VDD column, the buses and
# the free x range between the inverter and the first unit (rail).
proc ::sautune::draw_switch_row {x0 yd w l centres args} {
    set o [swr::opts $args]
    set inverter [dict get $o -inverter]
    set G [swr::plan $x0 $w $l $centres $inverter]
    dict with G {}
    set yt [expr {$yd + $w}]
    set cw [::sautune::rule Cnt.a]
    set cc [::sautune::rule Cnt.c]
    set half [expr {$stripe / 2.0}]
    set reach [expr {$sd + $l}]
    set xr [expr {[lindex $centres end] + $unit / 2.0}]
    set yeven [expr {$yt + $even_y}]
    set yodd [expr {$yt + $odd_y}]
    set out [dict create yt $yt bottom [expr {$yd - $below}] top [expr {$yt + $above}] \
        tie [expr {$yd - $tie_gap - $tie / 2.0}] xright [expr {$xr + 0.5}]]

    # units
    set i 0
    foreach xc $centres {
        set xa [expr {$xc - $unit / 2.0}]
        ::sautune::rect hvndiff $xa $yd [expr {$xa + $unit}] $yt
        foreach side {-1 1} busy [list $yeven $yodd] {
            set g0 [expr {$side < 0 ? $xc - $sd / 2.0 - $l : $xc + $sd / 2.0}]
            ::sautune::rect poly $g0 [expr {$yd - [::sautune::rule Gat.c]}] [expr {$g0 + $l}] [expr {$busy + $bus}]
            ::sautune::rect hvnfet $g0 $yd [expr {$g0 + $l}] $yt
            set gx [expr {$g0 + $l / 2.0}]
            set gy [expr {$busy + $bus / 2.0}]
            ::sautune::rect pc [expr {$gx - $cw / 2.0}] [expr {$gy - $cw / 2.0}] [expr {$gx + $cw / 2.0}] [expr {$gy + $cw / 2.0}]
        }
        foreach dx [list -$reach 0 $reach] {
            set xs [expr {$xc + $dx}]
            ::sautune::rect hvndc [expr {$xs - $cw / 2.0}] [expr {$yd + $cc}] [expr {$xs + $cw / 2.0}] [expr {$yt - $cc}]
            ::sautune::rect m1 [expr {$xs - $half}] [expr {$yd + 0.02}] [expr {$xs + $half}] [expr {$yt - 0.02}]
        }
        set ys [expr {$yt - $pad}]
        set yn [expr {$yd + $pad}]
        ::sautune::via v1 [expr {$xc - $reach}] $ys
        ::sautune::via v1 [expr {$xc + $reach}] $ys
        ::sautune::via v1 $xc $yn
        dict set out src,$i [list [expr {$xc - $reach}] [expr {$xc + $reach}] $ys]
        dict set out drn,$i [list $xc $yn]
        incr i
    }

    # substrate tie strip
    set xt0 [expr {$inverter ? $x0 + 3 * $well + $well_tie + $pmos_gap + 2 * $sd + $l : $x0}]
    set ytie0 [expr {$yd - $tie_gap - $tie}]
    set ytie1 [expr {$yd - $tie_gap}]
    ::sautune::rect hvpsd $xt0 $ytie0 [dict get $out xright] $ytie1
    ::sautune::rect hvpsc [expr {$xt0 + $cc}] [expr {$ytie0 + $cc}] [expr {[dict get $out xright] - $cc}] [expr {$ytie1 - $cc}]
    ::sautune::rect m1 $xt0 $ytie0 [dict get $out xright] $ytie1

    # gate buses
    if {$inverter} {
        set parts [swr::inverter $x0 $yd $w $l $G $yeven $yodd]
        set xeven [dict get $parts xeven]
        set xodd [dict get $parts xodd]
        dict set out vdd [dict get $parts vdd]
    } else {
        set xeven $x0
        set xodd $x0
    }
    ::sautune::rect m1 $xeven $yeven [expr {[lindex $centres end] - $sd / 2.0 - $l / 2.0 + 0.2}] [expr {$yeven + $bus}]
    ::sautune::rect m1 $xodd $yodd $xr [expr {$yodd + $bus}]
    dict set out even [list $xeven $yeven [expr {$xeven + 0.4}] [expr {$yeven + $bus}]]
    dict set out odd  [list $xodd $yodd [expr {$xodd + 0.4}] [expr {$yodd + $bus}]]
    dict set out rail [list [expr {$xt0 + 2 * $sd + $l + 0.25}] [expr {[lindex $centres 0] - $unit / 2.0 - 0.25}]]
    return $out
}

# inverter left of the units
# PMOS (W = 2 w) in its own NWell beside an n+ VDD column, NMOS (W = w)
# right of the well, both gates on the odd bus and both drains on the even
# bus. The NMOS source runs down onto the row's tie strip.
proc ::sautune::swr::inverter {x0 yd w l G yeven yodd} {
    dict with G {}
    set yt [expr {$yd + $w}]
    set cw [::sautune::rule Cnt.a]
    set cc [::sautune::rule Cnt.c]
    set half [expr {$stripe / 2.0}]
    set ylo [expr {$yd - $below}]
    set yhi [expr {$yt + $above}]

    # NWell, VDD column
    set xn0 [expr {$x0 + $well}]
    set xn1 [expr {$xn0 + $well_tie}]
    set xp0 [expr {$xn1 + $pmos_gap}]
    set xp1 [expr {$xp0 + 3 * $sd + $l - $sd}]
    set xw1 [expr {$xp1 + $well}]
    ::sautune::rect nwell $x0 $ylo $xw1 $yhi
    ::sautune::rect hvnsd $xn0 [expr {$ylo + $well}] $xn1 [expr {$yhi - $well}]
    ::sautune::rect hvnsc [expr {$xn0 + $cc}] [expr {$ylo + $well + $cc}] [expr {$xn1 - $cc}] [expr {$yhi - $well - $cc}]
    ::sautune::rect m1 $xn0 $ylo $xn1 $yhi

    # PMOS: source, gate, drain
    set py0 [expr {$yt + $pmos_rise - $pmos_w}]
    set py1 [expr {$yt + $pmos_rise}]
    set pg [expr {$xp0 + $sd}]
    ::sautune::rect hvpdiff $xp0 $py0 $xp1 $py1
    ::sautune::rect poly $pg [expr {$py0 - [::sautune::rule Gat.c]}] [expr {$pg + $l}] [expr {$yodd + $bus}]
    ::sautune::rect hvpfet $pg $py0 [expr {$pg + $l}] $py1
    set xs [expr {$xp0 + $sd / 2.0}]
    set xd [expr {$xp1 - $sd / 2.0}]
    foreach x [list $xs $xd] {
        ::sautune::rect hvpdc [expr {$x - $cw / 2.0}] [expr {$py0 + $cc}] [expr {$x + $cw / 2.0}] [expr {$py1 - $cc}]
    }
    ::sautune::rect m1 $xn0 [expr {$py0 + 0.02}] [expr {$xs + $half}] [expr {$py1 - 0.02}]
    ::sautune::rect m1 [expr {$xd - $half}] [expr {$py0 + 0.02}] [expr {$xd + $half}] [expr {$yeven + $bus}]

    # NMOS: drain, gate, source
    set xq0 [expr {$xw1 + $well}]
    set qg [expr {$xq0 + $sd}]
    set xq1 [expr {$qg + $l + $sd}]
    ::sautune::rect hvndiff $xq0 $yd $xq1 $yt
    ::sautune::rect poly $qg [expr {$yd - [::sautune::rule Gat.c]}] [expr {$qg + $l}] [expr {$yodd + $bus}]
    ::sautune::rect hvnfet $qg $yd [expr {$qg + $l}] $yt
    set xqd [expr {$xq0 + $sd / 2.0}]
    set xqs [expr {$xq1 - $sd / 2.0}]
    foreach x [list $xqd $xqs] {
        ::sautune::rect hvndc [expr {$x - $cw / 2.0}] [expr {$yd + $cc}] [expr {$x + $cw / 2.0}] [expr {$yt - $cc}]
    }
    ::sautune::rect m1 [expr {$xqd - $half}] [expr {$yd + 0.02}] [expr {$xqd + $half}] [expr {$yeven + $bus}]
    ::sautune::rect m1 [expr {$xqs - $half}] [expr {$yd - $tie_gap - 0.1}] [expr {$xqs + $half}] [expr {$yt - 0.02}]

    # gate contacts on the odd bus
    set gy [expr {$yodd + $bus / 2.0}]
    foreach g [list $pg $qg] {
        set gx [expr {$g + $l / 2.0}]
        ::sautune::rect pc [expr {$gx - $cw / 2.0}] [expr {$gy - $cw / 2.0}] [expr {$gx + $cw / 2.0}] [expr {$gy + $cw / 2.0}]
    }
    return [dict create xeven [expr {$xd - $half}] xodd [expr {$pg + $l / 2.0 - 0.15}] \
        vdd [list $xn0 $ylo $xn1 $yhi]]
}

# ---- cell -------------------------------------------------------------------

# one row as a cell, inputs I0 .. and nodes N0 .. labelled
proc ::sautune::switch_row {name w l centres args} {
    set o [swr::opts $args]
    newcell $name
    set info [draw_switch_row 0 0 $w $l $centres {*}$args]
    set ports {}
    set idx 0
    set n [llength $centres]
    for {set i 0} {$i < $n} {incr i} {
        lassign [dict get $info src,$i] xa xb y
        lassign [dict get $info drn,$i] xc yn
        foreach {net x yy} [list I[expr {2 * $i}] $xa $y I[expr {2 * $i + 1}] $xb $y N$i $xc $yn] {
            pin $net m2 [expr {$x - 0.15}] [expr {$yy - 0.15}] [expr {$x + 0.15}] [expr {$yy + 0.15}] [incr idx]
            lappend ports $net
        }
    }
    foreach {k key} {-odd odd -even even} {
        pin [dict get $o $k] m1 {*}[dict get $info $key] [incr idx]
        lappend ports [dict get $o $k]
    }
    set ty [dict get $info tie]
    pin [dict get $o -vss] m1 [expr {[dict get $info xright] - 0.4}] [expr {$ty - 0.2}] [dict get $info xright] [expr {$ty + 0.2}] [incr idx]
    lappend ports [dict get $o -vss]
    if {[dict get $o -inverter]} {
        lassign [dict get $info vdd] a b c d
        pin [dict get $o -vdd] m1 $a [expr {$b + 0.5}] $c [expr {$b + 0.9}] [incr idx]
        lappend ports [dict get $o -vdd]
    }
    return $ports
}
