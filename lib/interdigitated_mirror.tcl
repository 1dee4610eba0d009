# ------------------------------------------------------------------------
# lib/interdigitated_mirror.tcl
# Interdigitated hv MOS devices in two-finger units
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::idm {}

# ---- plan -------------------------------------------------------------------

# finger size checks
proc ::sautune::idm::check_size {who w l} {
    ::sautune::check_um $who "finger W" $w
    ::sautune::check_um $who L $l
    if {$l < [::sautune::rule Gat.a3] - 1e-9} {
        error "$who: L = $l um is below Gat.a3 = [::sautune::rule Gat.a3] um (thick-oxide gate length)"
    }
    if {$w < [::sautune::rule Cnt.a] + 2 * [::sautune::rule Cnt.c] - 1e-9} {
        error "$who: finger W = $w um holds no contact (Cnt.a + 2 Cnt.c)"
    }
}

# device nets and port order
# Two ends with the same net name share one column, which is how a block
# makes a diode (A {g IN d IN}).
proc ::sautune::idm::nets {who fing nets snet vssnet} {
    set dev {}
    foreach d [dict keys $fing] {
        if {[dict exists $nets $d]} {
            set m [dict get $nets $d]
            if {![dict exists $m g] || ![dict exists $m d]} {
                error "$who: nets of $d need g and d, got '$m'"
            }
            lappend dev $d [dict get $m g] [dict get $m d]
        } else {
            lappend dev $d G$d D$d
        }
    }
    foreach d [dict keys $nets] {
        if {![dict exists $fing $d]} {
            error "$who: nets name device $d, which the pattern lacks"
        }
    }
    set ports [list $vssnet]
    if {$snet ne $vssnet} { lappend ports $snet }
    foreach {d g dr} $dev {
        foreach n [list $g $dr] {
            if {[lsearch -exact $ports $n] < 0} { lappend ports $n }
        }
    }
    return [list $dev $ports]
}

# plan shared by the drawing and the netlist writer
proc ::sautune::idm::plan {w l pattern nets snet vssnet {mos n}} {
    check_mos interdigitated_mirror $mos
    check_size interdigitated_mirror $w $l
    set frows [::sautune::pattern::from_units $pattern]
    set fing [::sautune::pattern::fingers $frows]
    if {[dict size $fing] == 0} {
        error "interdigitated_mirror: pattern '$pattern' has no device"
    }
    lassign [nets interdigitated_mirror $fing $nets $snet $vssnet] dev ports
    return [dict create frows $frows fingers $fing dev $dev ports $ports mos $mos s $snet]
}

# device type
proc ::sautune::idm::check_mos {who mos} {
    if {$mos ni {n p}} {
        error "$who: device type '$mos' is neither n (sg13_hv_nmos) nor p (sg13_hv_pmos)"
    }
}

# ---- geometry and options ---------------------------------------------------

# Magic types of n and p rows
proc ::sautune::idm::layers {mos} {
    return [dict get {
        n {diff hvndiff fet hvnfet dc hvndc tiediff hvpsd tiecont hvpsc}
        p {diff hvpdiff fet hvpfet dc hvpdc tiediff hvnsd tiecont hvnsc}
    } $mos]
}

# geometry (um)
proc ::sautune::idm::geo {} {
    set c [::sautune::rule Cnt.a]
    # slot width for a contact Cnt.f clear of the gate on both sides
    set sd [::sautune::snap [expr {ceil(($c + 2 * [::sautune::rule Cnt.f]) / 0.05) * 0.05}]]
    return [dict create \
        sd       $sd \
        tie      0.50 \
        trk      0.36 \
        pitch    0.60 \
        gap      0.40 \
        dgap     0.50 \
        endcap   [::sautune::rule Gat.c] \
        bar0     0.20 \
        bar      0.36 \
        bus      0.50 \
        stripe   0.26 \
        colw     0.40 \
        colpitch 1.00]
}

# options and their defaults
proc ::sautune::idm::opts {argl} {
    set o [::sautune::options interdigitated_mirror {-nets {} -s S -vss VSS -ring 0 -mos n} $argl]
    ::sautune::check_ring interdigitated_mirror [dict get $o -ring]
    check_mos interdigitated_mirror [dict get $o -mos]
    return $o
}

# ---- drawing ----------------------------------------------------------------

# mirror cell, returning its ports
proc ::sautune::interdigitated_mirror {name w l pattern args} {
    set o [idm::opts $args]
    set P [idm::plan $w $l $pattern [dict get $o -nets] [dict get $o -s] [dict get $o -vss] [dict get $o -mos]]
    newcell $name
    set info [idm::draw 0 0 $w $l $P]
    idm::frame $info [dict get $P ports] [dict get $o -ring] [dict get $P mos]
    return [dict get $P ports]
}

# guard ring or NWell, port labels
proc ::sautune::idm::frame {info ports rw mos} {
    set kind [dict get {n p p n} $mos]
    set ytop [dict get $info ytop]
    if {$rw > 0} {
        # ring on the bulk, 0.5 um clear of every shape
        # The columns cross its top side in Metal3, and the bulk column
        # drops onto it through a via stack.
        set m 0.5
        set ih [expr {$ytop + 2 * $m}]
        ::sautune::draw_ring -$m -$m [expr {[dict get $info xr] + 2 * $m}] $ih $rw [lindex $ports 0] 0 $kind
        set yr [expr {$ih - $m + $rw / 2.0}]
        set ytop [expr {$yr + $rw / 2.0 + 1.0}]
        foreach n $ports {
            set xc [dict get $info col,$n]
            ::sautune::rect m3 [expr {$xc - 0.2}] [dict get $info ytop] [expr {$xc + 0.2}] $ytop
        }
        ::sautune::via v12 [dict get $info col,[lindex $ports 0]] $yr
    } elseif {$mos eq "p"} {
        # own NWell over the rows
        set e [expr {max([::sautune::rule NW.c1], [::sautune::rule NW.e1])}]
        ::sautune::rect nwell -$e -$e [expr {[dict get $info xd] + $e}] [expr {[dict get $info ytop] + $e}]
    }
    # ports at the column tops
    set idx 0
    foreach n $ports {
        incr idx
        set xc [dict get $info col,$n]
        ::sautune::pin $n m3 [expr {$xc - 0.2}] [expr {$ytop - 0.8}] [expr {$xc + 0.2}] $ytop $idx
    }
}

# rows and Metal3 columns from (x0,y0)
# The returned dict holds the right edge of the columns (xr), the top
# (ytop), the right edge of the diffusion (xd) and the centre x of each
# column (col,NET).
proc ::sautune::idm::draw {x0 y0 w l P} {
    set G [geo]
    dict with G {}
    set L [layers [dict get $P mos]]
    dict with L {}
    set p [expr {$l + $sd}]
    set frows [dict get $P frows]
    set ports [dict get $P ports]

    # gate and drain of each device
    set dn [dict create]
    foreach {d g dr} [dict get $P dev] { dict set dn $d [list $g $dr] }

    # column x of each port, right of the widest row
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

    # rows, bottom first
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

        # bulk tie strip
        # Every row carries its own tie, which keeps each device diffusion
        # within the 20 um of LU.a and LU.b in a cell without a ring too.
        ::sautune::rect $tiediff $x0 $yb $xdiff [expr {$yb + $tie}]
        ::sautune::rect $tiecont [expr {$x0 + $cc}] [expr {$yb + $cc}] [expr {$xdiff - $cc}] [expr {$yb + $tie - $cc}]
        ::sautune::rect m1 $x0 $yb [dict get $col [lindex $ports 0]] [expr {$yb + $tie}]
        ::sautune::via v12 [dict get $col [lindex $ports 0]] [expr {$yb + $tie / 2.0}]

        # Metal2 drain tracks, none in a row of dummies
        set y [expr {$yb + $tie + $gap}]
        set dtrk [dict create]
        foreach d $devs {
            dict set dtrk $d [expr {$y + $trk / 2.0}]
            set y [expr {$y + $pitch}]
        }
        set yd [expr {$y - $pitch + $trk + $dgap}]
        set yt [expr {$yd + $w}]

        # diffusion and fingers
        set xe [expr {$x0 + $n * $p + $sd}]
        ::sautune::rect $diff $x0 $yd $xe $yt
        set ybar [expr {$yt + $bar0}]
        for {set f 0} {$f < $n} {incr f} {
            set xf [expr {$x0 + $sd + $f * $p}]
            ::sautune::rect poly $xf [expr {$yd - $endcap}] [expr {$xf + $l}] [expr {$ybar + $bar}]
            ::sautune::rect $fet $xf $yd [expr {$xf + $l}] $yt
        }

        # Metal2 gate tracks, the dummies' first
        set y [expr {$ybar + $bar + $gap}]
        set gtrk [dict create]
        foreach d [concat D $devs] {
            dict set gtrk $d [expr {$y + $trk / 2.0}]
            set y [expr {$y + $pitch}]
        }
        set ybus [expr {$y - $pitch + $trk + $gap}]

        # Metal1 source bus
        ::sautune::rect m1 $x0 $ybus [dict get $col [dict get $P s]] [expr {$ybus + $bus}]
        ::sautune::via v12 [dict get $col [dict get $P s]] [expr {$ybus + $bus / 2.0}]

        # slot contacts and Metal1 stripes
        for {set j 0} {$j <= $n} {incr j} {
            set xs [expr {$x0 + $sd / 2.0 + $j * $p}]
            ::sautune::rect $dc [expr {$xs - $cw / 2.0}] [expr {$yd + $cc}] [expr {$xs + $cw / 2.0}] [expr {$yt - $cc}]
            set net [::sautune::pattern::slot_net $row $j]
            if {$j % 2 && $net eq "S"} {
                # A dummy's middle slot is strapped over its left finger to
                # the source slot, under the poly bar, because its gate
                # contact lies straight above it.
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

        # poly bars, contacts, gate stubs
        for {set f 0} {$f < $n} {incr f 2} {
            set d [string index $row $f]
            set xa [expr {$x0 + $sd + $f * $p}]
            set xb [expr {$xa + $p + $l}]
            ::sautune::rect poly $xa $ybar $xb [expr {$ybar + $bar}]

            # contact over the middle slot
            set xg [expr {$xa + $l + $sd / 2.0}]
            set yc [expr {$ybar + $bar / 2.0}]
            ::sautune::rect pc [expr {$xg - $cw / 2.0}] [expr {$yc - $cw / 2.0}] [expr {$xg + $cw / 2.0}] [expr {$yc + $cw / 2.0}]
            set ty [dict get $gtrk $d]
            ::sautune::rect m1 [expr {$xg - $half}] [expr {$yc - $cw / 2.0}] [expr {$xg + $half}] [expr {$ty + 0.18}]
            ::sautune::via v1 $xg $ty
        }

        # tracks out to the columns
        set landed [dict create]
        foreach d $devs {
            lassign [dict get $dn $d] gnet dnet
            foreach {ty net} [list [dict get $dtrk $d] $dnet [dict get $gtrk $d] $gnet] {
                set xc [dict get $col $net]
                ::sautune::rect m2 [expr {$x0 + $sd / 2.0 - 0.18}] [expr {$ty - $trk / 2.0}] [expr {$xc + 0.18}] [expr {$ty + $trk / 2.0}]
                ::sautune::via v2 $xc $ty
                dict lappend landed $net $ty
            }
        }

        # Two devices on one gate net land on one column a track pitch
        # apart, where their via pads would stand 0.20 um apart (M2.b), so
        # the pads are joined.
        dict for {net ys} $landed {
            set ys [lsort -real $ys]
            set xc [dict get $col $net]
            foreach ya [lrange $ys 0 end-1] yb2 [lrange $ys 1 end] {
                if {$yb2 - $ya < $pitch + 1e-6} {
                    ::sautune::rect m2 [expr {$xc - 0.2}] $ya [expr {$xc + 0.2}] $yb2
                }
            }
        }

        # dummy gate track to the bulk column
        set ty [dict get $gtrk D]
        set xc [dict get $col [lindex $ports 0]]
        ::sautune::rect m2 [expr {$x0 + $sd / 2.0 - 0.18}] [expr {$ty - $trk / 2.0}] [expr {$xc + 0.18}] [expr {$ty + $trk / 2.0}]
        ::sautune::via v2 $xc $ty
        set yb [expr {$ybus + $bus + $gap}]
    }

    # columns
    set ytop [expr {$yb - $gap + 0.5}]
    foreach n $ports {
        set xc [dict get $col $n]
        ::sautune::rect m3 [expr {$xc - $colw / 2.0}] $y0 [expr {$xc + $colw / 2.0}] $ytop
    }
    set out [dict create xr [expr {$xcol0 + $colpitch * ([llength $ports] - 1) + $colw}] ytop $ytop xd $xdiff]
    dict for {k v} $col { dict set out col,$k $v }
    return $out
}

# ---- netlist ----------------------------------------------------------------

# LVS subcircuit from the same plan
proc ::sautune::interdigitated_mirror_spice {name w l pattern args} {
    set o [idm::opts $args]
    set snet [dict get $o -s]
    set vssnet [dict get $o -vss]
    set P [idm::plan $w $l $pattern [dict get $o -nets] $snet $vssnet [dict get $o -mos]]
    set out ".subckt $name [join [dict get $P ports]]\n"
    append out "* interdigitated mirror, pattern $pattern, finger $w/$l um\n"
    append out [idm::devices $P $w $l $snet $vssnet]
    append out ".ends $name\n"
    return $out
}

# device lines, dummies last
# Each device is one line, and w is the total width of its ng fingers.
proc ::sautune::idm::devices {P w l snet vssnet} {
    set model [dict get {n sg13_hv_nmos p sg13_hv_pmos} [dict get $P mos]]
    set out ""
    foreach {d g dr} [dict get $P dev] {
        set nf [dict get [dict get $P fingers] $d]
        append out "XM$d $dr $g $snet $vssnet $model w=[::sautune::snap [expr {$w * $nf}]]u l=${l}u ng=$nf m=1\n"
    }
    set nd 0
    foreach row [dict get $P frows] {
        incr nd [regexp -all D $row]
    }
    append out "XMDUM $snet $vssnet $snet $vssnet $model w=[::sautune::snap [expr {$w * $nd}]]u l=${l}u ng=$nd m=1\n"
    return $out
}
