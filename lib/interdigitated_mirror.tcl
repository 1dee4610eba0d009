# interdigitated_mirror: sg13_hv_nmos devices of equal finger W and L drawn
# in units of two fingers around a shared drain (S-g-D-g-S), from a pattern
# of units such as "DAABBBBAAD" (rows separated by "/"; see pattern.tcl for
# the rules and the refusals). Every unit boundary and both row ends are the
# common source S; the dummy units D have both diffusions on S and the gate
# on VSS, so no dummy touches a drain (design review O2).
#
# A row, bottom to top (y in um from the row's base):
#   substrate tie strip (hvpsd, contacts, Metal1) on VSS; LU.b wants every
#     n+ active within 20 um of a tie, so each row carries its own;
#   one Metal2 drain track per device of the row;
#   the diffusion, W tall, fingers of poly L wide at the pitch L + SD;
#     a contact column in every slot, Metal1 over it; drain slots run down
#     to their track, source slots up to the source bus;
#   one poly bar per unit, above the diffusion, with a poly contact;
#   one Metal2 gate track per device of the row, and one for the dummies;
#   the Metal1 source bus.
# Right of the rows, one Metal3 column per net, the port labelled at its top.
#
# NETS maps a device letter to its gate and drain nets, {A {g IN d IN} ...};
# a letter not in the map gets G<letter> and D<letter>. Two ends with the
# same name share a column, which is how a block makes a diode.

namespace eval ::sautune {}
namespace eval ::sautune::idm {}

# The layout plan shared by the drawing proc and the netlist writer.
proc ::sautune::idm::plan {w l pattern nets snet vssnet} {
    foreach {v what} [list $w "finger W" $l "L"] {
        if {![string is double -strict $v] || $v <= 0} {
            error "interdigitated_mirror: $what '$v' is not a positive number of um"
        }
    }
    foreach {v what} [list $w "finger W" $l "L"] {
        if {abs($v - [::sautune::snap $v]) > 1e-9} {
            error "interdigitated_mirror: $what = $v um is off the 5 nm grid"
        }
    }
    if {$l < [::sautune::rule Gat.a3] - 1e-9} {
        error "interdigitated_mirror: L = $l um is below Gat.a3 = [::sautune::rule Gat.a3] um (thick-oxide gate length)"
    }
    if {$w < [::sautune::rule Cnt.a] + 2 * [::sautune::rule Cnt.c] - 1e-9} {
        error "interdigitated_mirror: finger W = $w um holds no contact (Cnt.a + 2 Cnt.c)"
    }
    set frows [::sautune::pattern::from_units $pattern]
    set fing [::sautune::pattern::fingers $frows]
    if {[dict size $fing] == 0} {
        error "interdigitated_mirror: pattern '$pattern' has no device"
    }
    set dev {}
    foreach d [dict keys $fing] {
        if {[dict exists $nets $d]} {
            set m [dict get $nets $d]
            if {![dict exists $m g] || ![dict exists $m d]} {
                error "interdigitated_mirror: nets of $d need g and d, got '$m'"
            }
            lappend dev $d [dict get $m g] [dict get $m d]
        } else {
            lappend dev $d G$d D$d
        }
    }
    foreach d [dict keys $nets] {
        if {![dict exists $fing $d]} {
            error "interdigitated_mirror: nets name device $d, which the pattern lacks"
        }
    }
    # the port order: VSS, S, then each device's gate and drain, once each
    set ports [list $vssnet $snet]
    foreach {d g dr} $dev {
        foreach n [list $g $dr] {
            if {[lsearch -exact $ports $n] < 0} { lappend ports $n }
        }
    }
    return [dict create frows $frows fingers $fing dev $dev ports $ports]
}

# Geometry constants, each from the rules it must meet.
proc ::sautune::idm::geo {} {
    set c [::sautune::rule Cnt.a]
    # a slot holds a contact Cnt.f from the gate on both sides
    set sd [::sautune::snap [expr {ceil(($c + 2 * [::sautune::rule Cnt.f]) / 0.05) * 0.05}]]
    return [dict create \
        sd $sd \
        tie 0.50 \
        trk 0.36 \
        pitch 0.60 \
        gap 0.40 \
        dgap 0.50 \
        endcap [::sautune::rule Gat.c] \
        bar0 0.20 \
        bar 0.36 \
        bus 0.50 \
        stripe 0.26 \
        colw 0.40 \
        colpitch 1.00]
}

# Options of the drawing proc and the netlist writer, with defaults:
#   -nets {}    device letter -> {g GATENET d DRAINNET}
#   -s S        the common source net
#   -vss VSS    the substrate, tie and dummy-gate net
#   -ring 0     width of a closed p+ guard ring around the mirror, 0 for none
proc ::sautune::idm::opts {argl} {
    set o [dict create -nets {} -s S -vss VSS -ring 0]
    if {[llength $argl] % 2} {
        error "interdigitated_mirror: options come in pairs, got '$argl'"
    }
    foreach {k v} $argl {
        if {![dict exists $o $k]} {
            error "interdigitated_mirror: unknown option '$k' (-nets -s -vss -ring)"
        }
        dict set o $k $v
    }
    set rw [dict get $o -ring]
    if {![string is double -strict $rw] || $rw < 0} {
        error "interdigitated_mirror: -ring '$rw' is not 0 (no ring) or a ring width in um"
    }
    if {$rw > 0} { ::sautune::guard_ring_check 1 1 $rw }
    return $o
}

# Draw the mirror as cell NAME. Returns its ports.
proc ::sautune::interdigitated_mirror {name w l pattern args} {
    set o [idm::opts $args]
    set P [idm::plan $w $l $pattern [dict get $o -nets] [dict get $o -s] [dict get $o -vss]]
    newcell $name
    set info [idm::draw 0 0 $w $l $P]
    set ports [dict get $P ports]
    set ytop [dict get $info ytop]
    set rw [dict get $o -ring]
    if {$rw > 0} {
        # the ring 0.5 um clear of every shape; the columns cross its top
        # side in Metal3 and the VSS column drops onto it
        set m 0.5
        set ih [expr {$ytop + 2 * $m}]
        draw_ring -$m -$m [expr {[dict get $info xr] + 2 * $m}] $ih $rw [dict get $o -vss]
        set yr [expr {$ih - $m + $rw / 2.0}]
        set ytop [expr {$yr + $rw / 2.0 + 1.0}]
        foreach n $ports {
            set xc [dict get $info col,$n]
            rect m3 [expr {$xc - 0.2}] [dict get $info ytop] [expr {$xc + 0.2}] $ytop
        }
        via v12 [dict get $info col,[lindex $ports 0]] $yr
    }
    set idx 0
    foreach n $ports {
        incr idx
        set xc [dict get $info col,$n]
        pin $n m3 [expr {$xc - 0.2}] [expr {$ytop - 0.8}] [expr {$xc + 0.2}] $ytop $idx
    }
    return $ports
}

# Draw the rows and columns into the current cell with the lower left at
# (x0,y0). Returns a dict: xr (right edge of the columns), ytop, col,NET
# (each column's centre x).
proc ::sautune::idm::draw {x0 y0 w l P} {
    set G [geo]
    dict with G {}
    set p [expr {$l + $sd}]
    set frows [dict get $P frows]
    set ports [dict get $P ports]
    # device letter -> {gate drain}
    set dn [dict create]
    foreach {d g dr} [dict get $P dev] { dict set dn $d [list $g $dr] }
    set nmax 0
    foreach row $frows {
        set nmax [expr {max($nmax, [string length $row])}]
    }
    set xdiff [expr {$x0 + $nmax * $p + $sd}]
    set xcol0 [expr {$xdiff + 1.0}]
    set col [dict create]
    set i 0
    foreach n $ports {
        dict set col $n [expr {$xcol0 + $colpitch * $i + $colw / 2.0}]
        incr i
    }
    set half [expr {$stripe / 2.0}]
    set cw [::sautune::rule Cnt.a]
    set cc [::sautune::rule Cnt.c]
    set yb $y0
    foreach row $frows {
        set n [string length $row]
        set devs {}
        foreach c [split $row ""] {
            if {$c ne "D" && [lsearch -exact $devs $c] < 0} { lappend devs $c }
        }
        set devs [lsort $devs]
        # substrate tie
        ::sautune::rect hvpsd $x0 $yb $xdiff [expr {$yb + $tie}]
        ::sautune::rect hvpsc [expr {$x0 + $cc}] [expr {$yb + $cc}] [expr {$xdiff - $cc}] [expr {$yb + $tie - $cc}]
        ::sautune::rect m1 $x0 $yb [dict get $col [lindex $ports 0]] [expr {$yb + $tie}]
        ::sautune::via v12 [dict get $col [lindex $ports 0]] [expr {$yb + $tie / 2.0}]
        # drain tracks
        set y [expr {$yb + $tie + $gap}]
        set dtrk [dict create]
        foreach d $devs {
            dict set dtrk $d [expr {$y + $trk / 2.0}]
            set y [expr {$y + $pitch}]
        }
        set yd [expr {$y - $pitch + $trk + $dgap}]
        if {![llength $devs]} { error "interdigitated_mirror: row '$row' has no device" }
        set yt [expr {$yd + $w}]
        # diffusion and fingers
        set xe [expr {$x0 + $n * $p + $sd}]
        ::sautune::rect hvndiff $x0 $yd $xe $yt
        set ybar [expr {$yt + $bar0}]
        for {set f 0} {$f < $n} {incr f} {
            set xf [expr {$x0 + $sd + $f * $p}]
            ::sautune::rect poly $xf [expr {$yd - $endcap}] [expr {$xf + $l}] [expr {$ybar + $bar}]
            ::sautune::rect hvnfet $xf $yd [expr {$xf + $l}] $yt
        }
        # gate tracks: the dummies' (VSS) first, then one per device
        set y [expr {$ybar + $bar + $gap}]
        set gtrk [dict create]
        foreach d [concat D $devs] {
            dict set gtrk $d [expr {$y + $trk / 2.0}]
            set y [expr {$y + $pitch}]
        }
        set ybus [expr {$y - $pitch + $trk + $gap}]
        ::sautune::rect m1 $x0 $ybus [dict get $col [lindex $ports 1]] [expr {$ybus + $bus}]
        ::sautune::via v12 [dict get $col [lindex $ports 1]] [expr {$ybus + $bus / 2.0}]
        # slots: contact column and Metal1 stripe
        for {set j 0} {$j <= $n} {incr j} {
            set xs [expr {$x0 + $sd / 2.0 + $j * $p}]
            ::sautune::rect hvndc [expr {$xs - $cw / 2.0}] [expr {$yd + $cc}] [expr {$xs + $cw / 2.0}] [expr {$yt - $cc}]
            set net [::sautune::pattern::slot_net $row $j]
            if {$j % 2 && $net eq "S"} {
                # a dummy's middle slot: strapped over the left finger to
                # the source slot beside it, under the poly bar
                ::sautune::rect m1 [expr {$xs - $p - $half}] [expr {$yt - 0.02 - $stripe}] [expr {$xs + $half}] [expr {$yt - 0.02}]
                ::sautune::rect m1 [expr {$xs - $half}] [expr {$yd + 0.02}] [expr {$xs + $half}] [expr {$yt - 0.02}]
            } elseif {$net eq "S"} {
                ::sautune::rect m1 [expr {$xs - $half}] [expr {$yd + 0.02}] [expr {$xs + $half}] [expr {$ybus + $bus}]
            } else {
                set ty [dict get $dtrk $net]
                ::sautune::rect m1 [expr {$xs - $half}] [expr {$ty - 0.18}] [expr {$xs + $half}] [expr {$yt - 0.02}]
                ::sautune::via v1 $xs $ty
            }
        }
        # unit poly bars with their contacts, gate stubs up to the tracks
        for {set f 0} {$f < $n} {incr f 2} {
            set d [string index $row $f]
            set xa [expr {$x0 + $sd + $f * $p}]
            set xb [expr {$xa + $p + $l}]
            ::sautune::rect poly $xa $ybar $xb [expr {$ybar + $bar}]
            # the contact over the unit's middle slot
            set xg [expr {$xa + $l + $sd / 2.0}]
            set yc [expr {$ybar + $bar / 2.0}]
            ::sautune::rect pc [expr {$xg - $cw / 2.0}] [expr {$yc - $cw / 2.0}] [expr {$xg + $cw / 2.0}] [expr {$yc + $cw / 2.0}]
            set ty [dict get $gtrk $d]
            ::sautune::rect m1 [expr {$xg - $half}] [expr {$yc - $cw / 2.0}] [expr {$xg + $half}] [expr {$ty + 0.18}]
            ::sautune::via v1 $xg $ty
        }
        # tracks out to their columns
        foreach d $devs {
            lassign [dict get $dn $d] gnet dnet
            foreach {ty net} [list [dict get $dtrk $d] $dnet [dict get $gtrk $d] $gnet] {
                set xc [dict get $col $net]
                ::sautune::rect m2 [expr {$x0 + $sd / 2.0 - 0.18}] [expr {$ty - $trk / 2.0}] [expr {$xc + 0.18}] [expr {$ty + $trk / 2.0}]
                ::sautune::via v2 $xc $ty
            }
        }
        set ty [dict get $gtrk D]
        set xc [dict get $col [lindex $ports 0]]
        ::sautune::rect m2 [expr {$x0 + $sd / 2.0 - 0.18}] [expr {$ty - $trk / 2.0}] [expr {$xc + 0.18}] [expr {$ty + $trk / 2.0}]
        ::sautune::via v2 $xc $ty
        set yb [expr {$ybus + $bus + $gap}]
    }
    set ytop [expr {$yb - $gap + 0.5}]
    foreach n $ports {
        set xc [dict get $col $n]
        ::sautune::rect m3 [expr {$xc - $colw / 2.0}] $y0 [expr {$xc + $colw / 2.0}] $ytop
    }
    set out [dict create xr [expr {$xcol0 + $colpitch * ([llength $ports] - 1) + $colw}] ytop $ytop]
    dict for {k v} $col { dict set out col,$k $v }
    return $out
}

# Its SPICE subcircuit, from the same plan: one sg13_hv_nmos a device with
# all its fingers (w is the total width, ng the fingers), and the dummies.
proc ::sautune::interdigitated_mirror_spice {name w l pattern args} {
    set o [idm::opts $args]
    set snet [dict get $o -s]
    set vssnet [dict get $o -vss]
    set P [idm::plan $w $l $pattern [dict get $o -nets] $snet $vssnet]
    set out ".subckt $name [join [dict get $P ports]]\n"
    append out "* interdigitated mirror, pattern $pattern, finger $w/$l um\n"
    foreach {d g dr} [dict get $P dev] {
        set nf [dict get [dict get $P fingers] $d]
        append out "XM$d $dr $g $snet $vssnet sg13_hv_nmos w=[::sautune::snap [expr {$w * $nf}]]u l=${l}u ng=$nf m=1\n"
    }
    set nd 0
    foreach row [dict get $P frows] {
        incr nd [regexp -all D $row]
    }
    append out "XMDUM $snet $vssnet $snet $vssnet sg13_hv_nmos w=[::sautune::snap [expr {$w * $nd}]]u l=${l}u ng=$nd m=1\n"
    append out ".ends $name\n"
    return $out
}
