# ------------------------------------------------------------------------
# lib/guard_ring.tcl
# Closed p+ substrate or n+ NWell guard ring
# ------------------------------------------------------------------------
# A ring of diffusion with contacts along its middle and Metal1 over it,
# around an inner keep-out box of IW x IH um whose lower left corner is the
# origin. Two kinds:
#   p  p+ substrate tie (Magic hvpsd) for sg13_hv_nmos, the default
#   n  n+ NWell tie (Magic hvnsd) for sg13_hv_pmos; the NWell covers the
#      ring and the inner box and reaches NW.e1 past the ring's outer edge
# The width is at least Cnt.a + 2 Cnt.c = 0.30 um, so a row of contacts
# fits; default 0.50. The ring ties the substrate or the well to NET.

namespace eval ::sautune {}

proc ::sautune::guard_ring_check {iw ih width {kind p}} {
    if {$kind ni {p n}} {
        error "guard_ring: kind '$kind' is neither p (substrate ring) nor n (NWell ring)"
    }
    foreach {v what} [list $iw "inner width" $ih "inner height" $width "ring width"] {
        if {![string is double -strict $v] || $v <= 0} {
            error "guard_ring: $what '$v' is not a positive number of um"
        }
    }
    set wmin [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
    if {$width < $wmin - 1e-9} {
        error "guard_ring: ring width $width um is below Cnt.a + 2 Cnt.c = $wmin um"
    }
}

# Draw the ring into the current cell, its inner box at (x0,y0)-(x0+iw,y0+ih).
# Returns the ring's outer box (the NWell of an n ring reaches further).
proc ::sautune::draw_ring {x0 y0 iw ih width net {label 0} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    lassign [dict get {p {hvpsd hvpsc} n {hvnsd hvnsc}} $kind] diff cont
    set w $width
    set x1 [expr {$x0 + $iw}]
    set y1 [expr {$y0 + $ih}]
    set c [rule Cnt.c]
    # four sides of diffusion, Metal1 over each
    foreach {a b cc d} [list \
            [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] $y0 \
            [expr {$x0-$w}] $y1 [expr {$x1+$w}] [expr {$y1+$w}] \
            [expr {$x0-$w}] $y0 $x0 $y1 \
            $x1 $y0 [expr {$x1+$w}] $y1] {
        rect $diff $a $b $cc $d
        rect m1 $a $b $cc $d
    }
    # contact strips inset Cnt.c from the diffusion edge (Magic cuts them
    # into 0.16 um squares at the Cnt.b pitch)
    foreach {a b cc d} [list \
            [expr {$x0-$w+$c}] [expr {$y0-$w+$c}] [expr {$x1+$w-$c}] [expr {$y0-$c}] \
            [expr {$x0-$w+$c}] [expr {$y1+$c}] [expr {$x1+$w-$c}] [expr {$y1+$w-$c}] \
            [expr {$x0-$w+$c}] [expr {$y0-$w+$c}] [expr {$x0-$c}] [expr {$y1+$w-$c}] \
            [expr {$x1+$c}] [expr {$y0-$w+$c}] [expr {$x1+$w-$c}] [expr {$y1+$w-$c}]] {
        rect $cont $a $b $cc $d
    }
    if {$kind eq "n"} {
        set e [expr {$w + [rule NW.e1]}]
        rect nwell [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    }
    if {$label} {
        pin $net m1 [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] $y0 1
    }
    return [list [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] [expr {$y1+$w}]]
}

# A cell NAME holding the ring alone; its one port is NET on Metal1.
proc ::sautune::guard_ring {name iw ih {width 0.50} {net VSS} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    newcell $name
    draw_ring 0 0 $iw $ih $width $net 1 $kind
    return [list $net]
}

# Its SPICE subcircuit: a ring is a wire, so the subcircuit holds no device.
proc ::sautune::guard_ring_spice {name iw ih {width 0.50} {net VSS} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    lassign [dict get {p {"p+ ring" "a substrate tie"} n {"n+ NWell ring" "a well tie"}} $kind] what tie
    return ".subckt $name $net\n* $what ${iw} x ${ih} um inside, ${width} um wide: $tie, no device\n.ends $name\n"
}
