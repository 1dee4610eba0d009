#!/usr/bin/env tclsh
# Write build/netlist/CELL.spice for every cell of a cell list (argv 0),
# from the primitives' netlist writers: the LVS schematic of each
# primitive instance. Run from the project's root.
set root [pwd]
source [file join $root lib load.tcl]
source [file join $root [lindex $argv 0]]
file mkdir [file join $root build netlist]
foreach {cell prim params} $::sautune_cells {
    set f [open [file join $root build netlist $cell.spice] w]
    puts $f "* $cell: written by lib/netlist.tcl from [lindex $argv 0]; do not edit"
    puts -nonewline $f [::sautune::${prim}_spice $cell {*}$params]
    close $f
}
