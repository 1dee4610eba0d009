# Drawing helpers for the primitive library: every coordinate in microns,
# snapped to the 5 nm grid before Magic sees it. Needs Magic with the kit's
# ihp-sg13g2.magicrc loaded (units microns).

namespace eval ::sautune {}

# Paint LAYER over the rectangle (x0,y0)-(x1,y1).
proc ::sautune::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rect: empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# A port: label NAME on LAYER over the rectangle, made a port with index
# IDX (the order the netlist writer uses) and the given class.
proc ::sautune::pin {name layer x0 y0 x1 y1 idx {class inout}} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    port make $idx
    port class $class
}

# A square via stack centred on (x,y): via1 (M1 to M2) and/or via2 (M2 to
# M3), with metal pads that give the directional surrounds (V1.c1, V2.c1).
# Magic draws a via area and writes one 0.19 um cut into it.
proc ::sautune::via {kind x y} {
    # pads 0.40 um square: Metal2 minimum area M2.d (0.144 um2)
    set h 0.13
    set p 0.20
    switch -- $kind {
        v1 {
            rect m1 [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
            rect m2 [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
            rect via1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        }
        v2 {
            rect m2 [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
            rect m3 [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
            rect via2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        }
        v12 {
            via v1 $x $y
            via v2 $x $y
        }
        default { error "via: unknown kind '$kind' (v1, v2 or v12)" }
    }
}

# Start a new cell NAME in the layout window (drops any earlier edit of it).
proc ::sautune::newcell {name} {
    load $name -silent
    select top cell
    erase *
    # labels and subcells too
    catch {delete}
    box values 0 0 0 0
}

# Save the edited cell as MAGDIR/NAME.mag and write GDSDIR/NAME.gds.
proc ::sautune::write_cell {name magdir gdsdir} {
    file mkdir $magdir $gdsdir
    select top cell
    # save from inside MAGDIR so the cell keeps its bare name in the GDS
    set here [pwd]
    set gds [file normalize [file join $gdsdir $name.gds]]
    cd $magdir
    magic::save $name
    cd $here
    gds write $gds
}
