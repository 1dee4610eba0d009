# ------------------------------------------------------------------------
# lib/geom.tcl
# Drawing helpers on the 5 nm grid
# ------------------------------------------------------------------------

namespace eval ::sautune {}

# paint one rectangle
# Coordinates go to Magic in microns, so the kit's ihp-sg13g2.magicrc must
# be loaded.
proc ::sautune::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rect: empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# port label
# IDX is the port's place in the order that the netlist writer uses.
proc ::sautune::pin {name layer x0 y0 x1 y1 idx {class inout}} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    port make $idx
    port class $class
}

# via stack centred on (x,y)
# KIND is v and the via levels from the bottom, v1 (Metal1 to Metal2) to
# v4 (Metal4 to Metal5): v1, v12, v234 and so on. Magic writes one 0.19 um
# cut into each drawn via area.
proc ::sautune::via {kind x y} {
    # The pads are 0.40 um square to give the surrounds V1.c1 and Vn.c1 and
    # the metal minimum area Mn.d (0.144 um2).
    set h 0.13
    set p 0.20
    if {![regexp {^v([1-4]+)$} $kind -> levels]} {
        error "via: unknown kind '$kind' (v and via levels 1 to 4, such as v1, v12 or v234)"
    }
    set last 0
    foreach k [split $levels ""] {
        if {$k != $last + 1 && $last != 0} {
            error "via: kind '$kind' skips or repeats a level"
        }
        set last $k
        set lower m$k
        set upper m[expr {$k + 1}]
        rect $lower [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        rect $upper [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
        rect via$k [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

# empty cell NAME
# Any earlier edit of the cell is dropped.
proc ::sautune::newcell {name} {
    load $name -silent
    select top cell
    erase *
    # labels and subcells too
    catch {delete}
    box values 0 0 0 0
}

# save .mag, write .gds
proc ::sautune::write_cell {name magdir gdsdir} {
    file mkdir $magdir $gdsdir
    select top cell
    # The cell is saved from inside MAGDIR to keep its bare name in the GDS.
    set here [pwd]
    set gds [file normalize [file join $gdsdir $name.gds]]
    cd $magdir
    set below [cellname list children $name]
    while {[llength $below]} {
        set below [lassign $below child]
        writeall force $child
        lappend below {*}[cellname list children $child]
    }
    magic::save $name
    cd $here
    select top cell
    gds write $gds
}
