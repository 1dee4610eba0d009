# ------------------------------------------------------------------------
# lib/guard_ring.tcl
# Closed p+ substrate or n+ NWell guard ring
# ------------------------------------------------------------------------

namespace eval ::sautune {}

# refuse a bad kind or size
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

# ring around the inner box (x0,y0)-(x0+iw,y0+ih)
# The outer box that is returned leaves out the NWell of an n ring, which
# reaches further.
proc ::sautune::draw_ring {x0 y0 iw ih width net {label 0} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    lassign [dict get {p {hvpsd hvpsc} n {hvnsd hvnsc}} $kind] diff cont
    set w $width
    set x1 [expr {$x0 + $iw}]
    set y1 [expr {$y0 + $ih}]
    set c [rule Cnt.c]
    # diffusion and Metal1 sides
    foreach {a b cc d} [list \
            [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] $y0 \
            [expr {$x0-$w}] $y1 [expr {$x1+$w}] [expr {$y1+$w}] \
            [expr {$x0-$w}] $y0 $x0 $y1 \
            $x1 $y0 [expr {$x1+$w}] $y1] {
        rect $diff $a $b $cc $d
        rect m1 $a $b $cc $d
    }
    # contact strips inset Cnt.c
    # Magic cuts each strip into 0.16 um squares at the Cnt.b pitch.
    foreach {a b cc d} [list \
            [expr {$x0-$w+$c}] [expr {$y0-$w+$c}] [expr {$x1+$w-$c}] [expr {$y0-$c}] \
            [expr {$x0-$w+$c}] [expr {$y1+$c}] [expr {$x1+$w-$c}] [expr {$y1+$w-$c}] \
            [expr {$x0-$w+$c}] [expr {$y0-$w+$c}] [expr {$x0-$c}] [expr {$y1+$w-$c}] \
            [expr {$x1+$c}] [expr {$y0-$w+$c}] [expr {$x1+$w-$c}] [expr {$y1+$w-$c}]] {
        rect $cont $a $b $cc $d
    }
    # NWell past the ring by NW.e1
    if {$kind eq "n"} {
        set e [expr {$w + [rule NW.e1]}]
        rect nwell [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    }
    # port on the bottom side
    if {$label} {
        pin $net m1 [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] $y0 1
    }
    return [list [expr {$x0-$w}] [expr {$y0-$w}] [expr {$x1+$w}] [expr {$y1+$w}]]
}

# ring cell, one Metal1 port
proc ::sautune::guard_ring {name iw ih {width 0.50} {net VSS} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    newcell $name
    draw_ring 0 0 $iw $ih $width $net 1 $kind
    return [list $net]
}

# LVS subcircuit without a device
proc ::sautune::guard_ring_spice {name iw ih {width 0.50} {net VSS} {kind p}} {
    guard_ring_check $iw $ih $width $kind
    lassign [dict get {p {"p+ ring" "a substrate tie"} n {"n+ NWell ring" "a well tie"}} $kind] what tie
    return ".subckt $name $net\n* $what ${iw} x ${ih} um inside, ${width} um wide: $tie, no device\n.ends $name\n"
}
