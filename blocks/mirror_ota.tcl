# ------------------------------------------------------------------------
# blocks/mirror_ota.tcl
# Folded-cascode first stage of the mirror's OTA
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::ota {}

# ---- parts ------------------------------------------------------------------

# Each part is a subcell NAME_SUFFIX drawn by a primitive. Row top parts are
# placed upside down above the routing channel, row bottom parts below it,
# and the capacitor array right of the top row.
#   pb    MB2 (A), MT (B), MB3 (C): fingers of 1/10 um on VDD
#   in    MP1 (A), MP2 (B): 4 fingers of 5/5 um a device
#   mp3   MP3, mp4 MP4: 2 fingers of 5/2 um
#   b6    MB6: 2 fingers of 0.5/20 um
#   nb    MB0 (A), MB1 (B): fingers of 1/4 um on VSS
#   b45   MB4 (A), MB5 (B): 2 fingers of 1/20 um a device
#   mn12  MN1 (A), MN2 (B): 4 fingers of 2.5/10 um a device
#   mn3   MN3, mn4 MN4: 2 fingers of 5/2 um
#   mo    Mo: 2 fingers of 2/4 um
#   cg    C_G: 4 x 4 units of 20.4 x 20.4 um
proc ::sautune::ota::parts {} {
    set ring 0.5
    return [list \
        pb   top    [list interdigitated_mirror 1 10 DAAAAD/DAAAAD/DABAAD/DAACAD/DAABAD/DAAAAD/DAAAAD \
                        -mos p -s VDD -vss VDD -ring $ring \
                        -nets {A {g PB d PB} B {g PB d TS} C {g PB d VBN}}] \
        in   top    [list common_centroid_pair p 5 5 4 2 \
                        -ga IN -da A1 -gb VC -db A2 -s TS -b VDD -ring $ring] \
        mp3  top    [list interdigitated_mirror 5 2 DAD -mos p -s A1 -vss VDD -ring $ring \
                        -nets {A {g VBP d X1}}] \
        mp4  top    [list interdigitated_mirror 5 2 DAD -mos p -s A2 -vss VDD -ring $ring \
                        -nets {A {g VBP d G}}] \
        nb   bottom [list interdigitated_mirror 1 4 DAAAAAAAD/DAAABAAAD/DAAAAAAAD \
                        -s VSS -vss VSS -ring $ring \
                        -nets {A {g IBIAS d IBIAS} B {g IBIAS d PB}}] \
        mn12 bottom [list interdigitated_mirror 2.5 10 DABD/DBAD -s VSS -vss VSS -ring $ring \
                        -nets {A {g X1 d Y1} B {g X1 d Y2}}] \
        mo   bottom [list interdigitated_mirror 2 4 DAD -s VSS -vss VSS -ring $ring \
                        -nets {A {g G d SO}}] \
        mn4  bottom [list interdigitated_mirror 5 2 DAD -s Y2 -vss VSS -ring $ring \
                        -nets {A {g VBN d G}}] \
        mn3  bottom [list interdigitated_mirror 5 2 DAD -s Y1 -vss VSS -ring $ring \
                        -nets {A {g VBN d X1}}] \
        b45  bottom [list interdigitated_mirror 1 20 DABD -s VSS -vss VSS -ring $ring \
                        -nets {A {g VBN d VBN} B {g VBN d VBP}}] \
        b6   bottom [list interdigitated_mirror 0.5 20 DAD -mos p -s TS -vss VDD -ring $ring \
                        -nets {A {g VBP d VBP}}] \
        cg   cap    [list cmim_array 20.4 20.4 4 4 AAAA/AAAA/AAAA/AAAA \
                        -nets {A {t G b VSS}} -rail VSS]]
}

# ports in their order
proc ::sautune::ota::ports {} {
    return {VDD VSS IN VC IBIAS G SO}
}

# ---- geometry ---------------------------------------------------------------

# layout constants (um)
proc ::sautune::ota::geo {} {
    return [dict create \
        gap      3.0 \
        margin   1.5 \
        pitch    0.8 \
        trackw   0.4 \
        stubw    0.4 \
        padlen   1.6]
}

# port rectangles of the edit cell, {NAME {x0 y0 x1 y1} ...}
proc ::sautune::ota::pin_rects {ports} {
    set out [dict create]
    foreach n $ports {
        select top cell
        findlabel $n
        dict set out $n [box values]
    }
    return $out
}

# point of a part's cell in the top cell
# A part placed upside down keeps its lower left corner at (x,y).
proc ::sautune::ota::to_top {bbox x y flip px py} {
    lassign $bbox llx lly urx ury
    if {$flip} {
        return [list [expr {$x + $px - $llx}] [expr {$y + $ury - $py}]]
    }
    return [list [expr {$x + $px - $llx}] [expr {$y + $py - $lly}]]
}

# ---- drawing ----------------------------------------------------------------

proc ::sautune::mirror_ota {name args} {
    if {[llength $args]} {
        error "mirror_ota: takes no parameters, got '$args'"
    }
    set G [ota::geo]
    dict with G {}

    # parts, each its own cell
    set cells [dict create]
    foreach {suffix row call} [ota::parts] {
        set cell ${name}_$suffix
        set ports [::sautune::[lindex $call 0] $cell {*}[lrange $call 1 end]]
        select top cell
        dict set cells $suffix [dict create cell $cell row $row ports $ports \
            bbox [box values] pins [ota::pin_rects $ports]]
    }

    # nets on the channel
    # A net gets a track if two parts share it or it is an edge port. The
    # top plate G and the rail VSS come first, at the height of the
    # capacitor array's buses.
    set count [dict create]
    dict for {suffix c} $cells {
        foreach n [dict get $c ports] { dict incr count $n }
    }
    set tracks {G VSS}
    dict for {n k} $count {
        if {$n ni $tracks && ($k > 1 || $n in {VDD SO})} { lappend tracks $n }
    }

    # track heights, G highest
    set ntr [llength $tracks]
    set height [expr {2 * $margin + ($ntr - 1) * $pitch}]
    set ytrack [dict create]
    set i 0
    foreach n $tracks {
        dict set ytrack $n [expr {$height - $margin - $i * $pitch}]
        incr i
    }

    newcell $name

    # placement: bottom row under the channel, top row upside down above it
    set place [dict create]
    set xrow [dict create top 0 bottom 0]
    dict for {suffix c} $cells {
        set row [dict get $c row]
        if {$row eq "cap"} continue
        lassign [dict get $c bbox] llx lly urx ury
        set x [dict get $xrow $row]
        if {$row eq "bottom"} {
            set y [expr {-($ury - $lly)}]
            set flip 0
        } else {
            set y $height
            set flip 1
        }
        box values $x $y $x $y
        getcell [dict get $c cell] {*}[expr {$flip ? "v" : ""}]
        dict set place $suffix [list $x $y $flip]
        dict set xrow $row [expr {$x + $urx - $llx + $gap}]
    }

    # capacitor array right of the top row, its G bus on the G track
    set c [dict get $cells cg]
    lassign [dict get $c bbox] llx lly urx ury
    lassign [dict get $c pins G] gx0 gy0 gx1 gy1
    set x [dict get $xrow top]
    set y [expr {[dict get $ytrack G] - ($gy0 + $gy1) / 2.0 + $lly}]
    box values $x $y $x $y
    getcell [dict get $c cell]
    dict set place cg [list $x $y 0]
    set xcap $x

    # pins in the top cell, {net {x ybottom ytop row} ...}
    set pins [dict create]
    dict for {suffix c} $cells {
        lassign [dict get $place $suffix] x y flip
        dict for {n r} [dict get $c pins] {
            lassign $r x0 y0 x1 y1
            lassign [ota::to_top [dict get $c bbox] $x $y $flip $x0 $y0] ax ay
            lassign [ota::to_top [dict get $c bbox] $x $y $flip $x1 $y1] bx by
            dict lappend pins $n [list [expr {($ax + $bx) / 2.0}] [expr {min($ay, $by)}] \
                [expr {max($ay, $by)}] [dict get $c row] $suffix]
        }
    }

    # stubs to the tracks
    # Bottom pins rise in Metal3; top pins fall in Metal5 from a via stack,
    # so the two never meet. The array's buses reach the tracks themselves.
    set hs [expr {$stubw / 2.0}]
    set span [dict create]
    foreach n $tracks {
        set yt [dict get $ytrack $n]
        foreach p [dict get $pins $n] {
            lassign $p xp yb ytp row suffix
            if {$n eq "SO"} continue
            if {$n eq "G" && $row eq "bottom" && $xp > $xcap - $gap} {
                error "mirror_ota: the G pin of $suffix lies under the capacitor array's VSS bus"
            }
            switch $row {
                bottom {
                    rect m3 [expr {$xp - $hs}] $ytp [expr {$xp + $hs}] [expr {$yt + $hs}]
                    via v3 $xp $yt
                }
                top {
                    set ym [expr {($yb + $ytp) / 2.0}]
                    via v34 $xp $ym
                    rect m5 [expr {$xp - $hs}] [expr {$yt - $hs}] [expr {$xp + $hs}] $ym
                    via v4 $xp $yt
                }
                cap {
                    via v3 $xp $yt
                }
            }
            dict lappend span $n $xp
        }
    }

    # tracks, VDD and VSS out to the left edge
    set xedge [expr {-$padlen}]
    dict for {n xs} $span {
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$n in {VDD VSS}} { set x0 $xedge }
        set yt [dict get $ytrack $n]
        rect m4 [expr {$x0 - $hs}] [expr {$yt - $trackw / 2.0}] [expr {$x1 + $hs}] [expr {$yt + $trackw / 2.0}]
    }

    # output wire, Mo's drain to the SO pad
    lassign [lindex [dict get $pins SO] 0] xp yb ytp
    set yt [dict get $ytrack SO]
    rect m3 [expr {$xp - $hs}] $ytp [expr {$xp + $hs}] [expr {$yt + $hs}]
    via v3 $xp $yt
    rect m4 $xedge [expr {$yt - $trackw / 2.0}] [expr {$xp + $hs}] [expr {$yt + $trackw / 2.0}]

    # ports
    # VDD, VSS and SO are on pads at the left edge, G on its track, and
    # the inputs on their own part's pin, to keep IN and VC short.
    set idx 0
    foreach n [ota::ports] {
        incr idx
        if {$n in {VDD VSS SO}} {
            set yt [dict get $ytrack $n]
            rect m4 $xedge [expr {$yt - $trackw / 2.0}] [expr {$xedge + $padlen}] [expr {$yt + $trackw / 2.0}]
            pin $n m4 $xedge [expr {$yt - $trackw / 2.0}] [expr {$xedge + $padlen}] [expr {$yt + $trackw / 2.0}] $idx
        } elseif {$n in $tracks} {
            set yt [dict get $ytrack $n]
            set x0 [tcl::mathfunc::min {*}[dict get $span $n]]
            pin $n m4 [expr {$x0 - $hs}] [expr {$yt - $trackw / 2.0}] [expr {$x0 + $padlen}] [expr {$yt + $trackw / 2.0}] $idx
        } else {
            lassign [lindex [dict get $pins $n] 0] xp yb ytp
            rect m3 [expr {$xp - $hs}] $yb [expr {$xp + $hs}] $ytp
            pin $n m3 [expr {$xp - $hs}] $yb [expr {$xp + $hs}] $ytp $idx
        }
    }
    select top cell
    return [ota::ports]
}
