# ------------------------------------------------------------------------
# blocks/mirror_ota.tcl
# Folded-cascode first stage of the mirror's OTA
# ------------------------------------------------------------------------

namespace eval ::sautune {}
namespace eval ::sautune::ota {}

# ---- parts ------------------------------------------------------------------

# Each part is a subcell NAME_SUFFIX drawn by a primitive, in one of three
# places: bottom parts lie under the routing channel with their pins up,
# top parts lie upside down above it, and side parts stand above it turned
# a quarter clockwise, their pins on the right. The capacitor array is
# right of the top row, its buses on the channel.
#   pb    MB2 (A), MT (B), MB3 (C): fingers of 1/10 um on VDD
#   b45   MB4 (A), MB5 (B): 2 fingers of 1/20 um a device
#   b6    MB6: 2 fingers of 0.5/20 um
#   in    MP1 (A), MP2 (B): 4 fingers of 5/5 um a device
#   mo    Mo: 2 fingers of 2/4 um
#   mp4   MP4, mp3 MP3, mn4 MN4, mn3 MN3: 2 fingers of 5/2 um
#   mn12  MN1 (A), MN2 (B): 4 fingers of 2.5/10 um a device
#   nb    MB0 (A), MB1 (B): fingers of 1/4 um on VSS
#   cg    C_G: 4 x 4 units of 20.4 x 20.4 um
proc ::sautune::ota::parts {} {
    set ring 0.5
    return [list \
        pb   side   [list interdigitated_mirror 1 10 DAAAAD/DAAAAD/DABAAD/DAACAD/DAABAD/DAAAAD/DAAAAD \
                        -mos p -s VDD -vss VDD -ring $ring \
                        -nets {A {g PB d PB} B {g PB d TS} C {g PB d VBN}}] \
        b45  side   [list interdigitated_mirror 1 20 DAD/DBD -s VSS -vss VSS -ring $ring \
                        -nets {A {g VBN d VBN} B {g VBN d VBP}}] \
        b6   side   [list interdigitated_mirror 0.5 20 DAD -mos p -s TS -vss VDD -ring $ring \
                        -nets {A {g VBP d VBP}}] \
        in   top    [list common_centroid_pair p 5 5 4 2 \
                        -ga IN -da A1 -gb VC -db A2 -s TS -b VDD -ring $ring] \
        mo   bottom [list interdigitated_mirror 2 4 DAD -s VSS -vss VSS -ring $ring \
                        -nets {A {g G d SO}}] \
        mp4  bottom [list interdigitated_mirror 5 2 DAD -mos p -s A2 -vss VDD -ring $ring \
                        -nets {A {g VBP d G}}] \
        mp3  bottom [list interdigitated_mirror 5 2 DAD -mos p -s A1 -vss VDD -ring $ring \
                        -nets {A {g VBP d X1}}] \
        mn4  bottom [list interdigitated_mirror 5 2 DAD -s Y2 -vss VSS -ring $ring \
                        -nets {A {g VBN d G}}] \
        mn3  bottom [list interdigitated_mirror 5 2 DAD -s Y1 -vss VSS -ring $ring \
                        -nets {A {g VBN d X1}}] \
        mn12 bottom [list interdigitated_mirror 2.5 10 DABD/DBAD -s VSS -vss VSS -ring $ring \
                        -nets {A {g X1 d Y1} B {g X1 d Y2}}] \
        nb   bottom [list interdigitated_mirror 1 4 DAAAAAAAD/DAAABAAAD/DAAAAAAAD \
                        -s VSS -vss VSS -ring $ring \
                        -nets {A {g IBIAS d IBIAS} B {g IBIAS d PB}}] \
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
# Magic's findlabel leaves the box alone when it finds nothing, so an
# empty box marks a missing label.
proc ::sautune::ota::pin_rects {ports} {
    set out [dict create]
    foreach n $ports {
        select top cell
        box values 0 0 0 0
        findlabel $n
        lassign [box values] x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "mirror_ota: no port label $n in [cellname list self]"
        }
        dict set out $n [list $x0 $y0 $x1 $y1]
    }
    return $out
}

# Magic orientation of each place
proc ::sautune::ota::orient {row} {
    return [dict get {bottom {} top v side 90 cap {}} $row]
}

# point of a part's cell in the top cell
# The part's bounding box has its lower left corner at (x,y) whatever its
# orientation; 90 is a quarter turn clockwise.
proc ::sautune::ota::to_top {bbox x y orient px py} {
    lassign $bbox llx lly urx ury
    switch -- $orient {
        v       { return [list [expr {$x + $px - $llx}] [expr {$y + $ury - $py}]] }
        90      { return [list [expr {$x + $py - $lly}] [expr {$y + $urx - $px}]] }
        default { return [list [expr {$x + $px - $llx}] [expr {$y + $py - $lly}]] }
    }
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

    # placement: bottom row under the channel, top and side parts above it
    # A side part keeps a column a pin right of it for the pins' risers.
    set place [dict create]
    set xrow [dict create top 0 bottom 0]
    dict for {suffix c} $cells {
        set row [dict get $c row]
        if {$row eq "cap"} continue
        set orient [ota::orient $row]
        lassign [dict get $c bbox] llx lly urx ury
        set wide [expr {$urx - $llx}]
        switch $row {
            bottom { set y [expr {$lly - $ury}] }
            top    { set y $height }
            side   {
                set y $height
                set wide [expr {$ury - $lly + 1.0 * ([llength [dict get $c ports]] + 1)}]
            }
        }
        set key [expr {$row eq "bottom" ? "bottom" : "top"}]
        set x [dict get $xrow $key]
        box values $x $y $x $y
        getcell [dict get $c cell] {*}$orient
        dict set place $suffix [list $x $y $orient]
        dict set xrow $key [expr {$x + $wide + $gap}]
    }

    # capacitor array right of the top row, its G bus on the G track
    set xcap [dict get $xrow top]
    set c [dict get $cells cg]
    lassign [dict get $c bbox] llx lly urx ury
    lassign [dict get $c pins G] gx0 gy0 gx1 gy1
    set y [expr {[dict get $ytrack G] - ($gy0 + $gy1) / 2.0 + $lly}]
    box values $xcap $y $xcap $y
    getcell [dict get $c cell]
    dict set place cg [list $xcap $y {}]

    # pins in the top cell, {net {x0 y0 x1 y1 row part} ...}
    set pins [dict create]
    dict for {suffix c} $cells {
        lassign [dict get $place $suffix] x y orient
        dict for {n r} [dict get $c pins] {
            lassign $r x0 y0 x1 y1
            lassign [ota::to_top [dict get $c bbox] $x $y $orient $x0 $y0] ax ay
            lassign [ota::to_top [dict get $c bbox] $x $y $orient $x1 $y1] bx by
            dict lappend pins $n [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                [expr {max($ax, $bx)}] [expr {max($ay, $by)}] [dict get $c row] $suffix]
        }
    }

    # stubs to the tracks
    # Bottom pins rise in Metal3, top pins fall in Metal5 from a via stack,
    # and side pins run right in Metal3 to a riser of their own in Metal5.
    # Metal3 and Metal5 never meet. The array's buses reach the tracks
    # themselves.
    set hs [expr {$stubw / 2.0}]
    set span [dict create]
    set riser [dict create]
    foreach n $tracks {
        set yt [dict get $ytrack $n]
        foreach p [dict get $pins $n] {
            lassign $p x0 y0 x1 y1 row suffix
            if {$n eq "SO"} continue
            set xp [expr {($x0 + $x1) / 2.0}]
            set yp [expr {($y0 + $y1) / 2.0}]
            if {$n eq "G" && $row eq "bottom" && $x1 > $xcap - $gap} {
                error "mirror_ota: the G pin of $suffix lies under the capacitor array's VSS bus"
            }
            switch $row {
                bottom {
                    rect m3 [expr {$xp - $hs}] $y1 [expr {$xp + $hs}] [expr {$yt + $hs}]
                    via v3 $xp $yt
                }
                top {
                    via v34 $xp $yp
                    rect m5 [expr {$xp - $hs}] [expr {$yt - $hs}] [expr {$xp + $hs}] $yp
                    via v4 $xp $yt
                }
                side {
                    # one riser a pin, a column apart, right of the part
                    dict incr riser $suffix
                    lassign [dict get $place $suffix] xs
                    set c [dict get $cells $suffix]
                    lassign [dict get $c bbox] llx lly urx ury
                    set xp [expr {$xs + $ury - $lly + 1.0 * [dict get $riser $suffix]}]
                    rect m3 $x1 [expr {$yp - $hs}] [expr {$xp + $hs}] [expr {$yp + $hs}]
                    via v34 $xp $yp
                    rect m5 [expr {$xp - $hs}] [expr {$yt - $hs}] [expr {$xp + $hs}] $yp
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
    lassign [lindex [dict get $pins SO] 0] x0 yb x1 ytp
    set xp [expr {($x0 + $x1) / 2.0}]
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
            lassign [lindex [dict get $pins $n] 0] x0 y0 x1 y1
            rect m3 $x0 $y0 $x1 $y1
            pin $n m3 $x0 $y0 $x1 $y1 $idx
        }
    }
    select top cell
    return [ota::ports]
}
